* Supply pushing of the ring at its lock point for 800 MHz, the oscillator's own supply 100 mV apart

* supplies
vdd vdd 0 {vdd}
vvco vddvco 0 pwl(0 {vdd-0.05} 20n {vdd-0.05} 20.5n {vdd+0.05} 40n {vdd+0.05})
vhalf half 0 {vdd/2}

* bias with its pump, slot and PFD loads
xbias ibp ibs ibc ibd vdd 0 bias
xmloadp ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmloads ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmloadd ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control and band from the ring bench's lock point (push_point.spice)
vpoint point 0 {vlock}
rpump point vctl 1k
vband0 bs0 0 {vdd*(code-2*floor(code/2))}
vband1 bs1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband2 bs2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vband3 bs3 0 {vdd*floor(code/8)}
rband0 bs0 band0 1k
rband1 bs1 band1 1k
rband2 bs2 band2 1k
rband3 bs3 band3 1k

* oscillator and its real loads
xvco vctl band0 band1 band2 band3 clk vddvco 0 vco
xdiv clk q vdd 0 div2
xcml clk outp outn ibc vdd 0 cmlbuf
coutp outp 0 200f
coutn outn 0 200f
.ic v(xvco.n1)=0

.options method=trap
.save v(clk) v(half)

.control
set num_threads=1

tran 15p 40n 0 15p

* five cycles at the end of each supply step, every measure preset
let tlow1 = -1
let tlow6 = -1
let thigh1 = -1
let thigh6 = -1
meas tran tlow1 when v(clk)=v(half) rise=1 td=12n
meas tran tlow6 when v(clk)=v(half) rise=6 td=12n
meas tran thigh1 when v(clk)=v(half) rise=1 td=32n
meas tran thigh6 when v(clk)=v(half) rise=6 td=32n
if tlow1 < 0 or tlow6 < 0 or tlow6 > 20n or thigh1 < 0 or thigh6 < 0
  echo "error: too few clock edges in a supply step"
  quit 1
end
let flow = 5/(tlow6-tlow1)
let fhigh = 5/(thigh6-thigh1)
let push = (fhigh-flow)/0.1/1e6
echo "push_mhz_per_v = $&push"
.endc
