* Oscillator of the loop's band over the control range near lock, loaded by its real next stages


vvdd vdd 0 {vdd}
xbias ibp ibs ibc ibd vdd 0 bias
xmloadp ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmloads ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmloadd ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control steps through the pump buffer's output resistance
vstair stair 0 pwl(0 0.9 50n 0.9 51n 0.95 100n 0.95 101n 1.0 150n 1.0 151n 1.05 200n 1.05
+ 201n 1.1 250n 1.1 251n 1.15 300n 1.15 301n 1.2 350n 1.2 351n 1.25 400n 1.25 401n 1.3 450n 1.3)
rpump stair vctl 1k

xband0 band0 vdd 0 vcofit_level value={floor(band_code/1)%2}
xband1 band1 vdd 0 vcofit_level value={floor(band_code/2)%2}
xband2 band2 vdd 0 vcofit_level value={floor(band_code/4)%2}
xband3 band3 vdd 0 vcofit_level value={floor(band_code/8)%2}
.subckt vcofit_level y vdd vss value=0
vlevel lv vss {value*vdd}
rlevel lv y 1k
.ends vcofit_level

xvco vctl band0 band1 band2 band3 clk vdd 0 vco
xdiv clk q vdd 0 div2
xcounter q 0 0 0 0 vdd div vdd 0 counter
xcml clk outp outn ibc vdd 0 cmlbuf
coutp outp 0 200f
coutn outn 0 200f
.ic v(xvco.n1)=0

.options method=trap
.save v(vctl) v(clk)

.control
set num_threads=1
set numdgt=12
tran 10p 450n 0 10p
set wr_singlescale
set wr_vecnames
rusage all
wrdata vcofit.dat v(vctl) v(clk)
.endc
