* Whole transistor loop at N = 32 for fourteen reference periods, started at the settled control
* voltage with the reference 0.5 ns ahead of the divider, PPM, PR and swap running.


xpll ref div clk outp outn vctl tap8 refq wide
+ band0 band1 band2 band3 m0 m1 m2 m3 m4
+ ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 trim_a trim_b
+ s0 s1 swap ppm pr code0 code1 code2 code3 code4 code5 off hold vhold
+ vdd 0 pll

cloadp outp 0 200f
cloadn outn 0 200f

* preset control voltage, and a kick for the ring
.ic v(vctl)={vpre} v(xpll.xcore.xlpf.vz)={vpre} v(xpll.xvco.n1)=0

.options method=trap
.save v(vdd) v(ref) v(div) v(clk) i(vvdd) v(vctl)

