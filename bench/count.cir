* Whole transistor loop at N = 32, started at the settled control voltage with the reference
* 0.5 ns ahead of the divider. The logic is still acquiring through the ten counted periods, so
* the pump fires once a period at code N with PPM and PR off.

xpll ref div clk outp outn vctl q8 q3 refq wide
+ band0 band1 band2 band3 m0 m1 m2 m3 m4
+ ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 trim_a trim_b
+ s0 s1 swap ppm pr code0 code1 code2 code3 code4 code5 off hold vhold
+ vdd 0 pll

cloadp outp 0 200f
cloadn outn 0 200f

* band from the logic
xlogic_band0 logic_band0 band0 vdd 0 logic_driver
xlogic_band1 logic_band1 band1 vdd 0 logic_driver
xlogic_band2 logic_band2 band2 vdd 0 logic_driver
xlogic_band3 logic_band3 band3 vdd 0 logic_driver

* M = 16 through a source resistance, as the logic's m = ratio / 2 would hold it
.subckt count_level y vdd vss value=0
vlevel lv vss {value*vdd}
rlevel lv y 1k
.ends count_level
xm0 m0 vdd 0 count_level value=0
xm1 m1 vdd 0 count_level value=0
xm2 m2 vdd 0 count_level value=0
xm3 m3 vdd 0 count_level value=0
xm4 m4 vdd 0 count_level value=1

* preset control voltage, and a kick for the ring
.ic v(vctl)={vpre} v(xpll.xcore.xlpf.vz)={vpre} v(xpll.xvco.n1)=0

.options method=trap
.save v(vdd) v(ref) v(div) v(clk) i(vvdd) v(vctl) v(xpll.xcore.xlpf.vz) v(off)
+ v(xpll.xcore.up) v(xpll.xcore.dn) v(xpll.xcore.xcp.fa_up) v(xpll.xcore.xcp.fa_dn)
