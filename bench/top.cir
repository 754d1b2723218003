* Divider chain at the fastest the oscillator reaches: band 15 with vctl at the supply, M = 16

vvdd vdd 0 {vdd}
xbias ibp ibs ibc ibd vdd 0 bias
xmloadp ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmloads ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmloadd ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control at the rail through the pump buffer's output resistance
rpump vdd vctl 1k

* band 15
rband0 vdd band0 1k
rband1 vdd band1 1k
rband2 vdd band2 1k
rband3 vdd band3 1k

xvco vctl band0 band1 band2 band3 clk vdd 0 vco
xdiv clk q vdd 0 div2
xcounter q 0 0 0 0 vdd div vdd 0 counter
xcml clk outp outn ibc vdd 0 cmlbuf
coutp outp 0 200f
coutn outn 0 200f
.ic v(xvco.n1)=0

.options method=trap
.save v(clk) v(div)

* run length from the bench (top_time.spice), at least four div periods after 30 ns at the corner
.include top_time.spice

.control
set num_threads=1
set numdgt=12
let tstop = top_stop
tran 14p $&tstop 0 14p
set wr_singlescale
set wr_vecnames
wrdata top.dat v(clk) v(div)
.endc
