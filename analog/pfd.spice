* Tri-state PFD whose common reset follows the pump's narrowing

.subckt pfd_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends pfd_inv

.subckt pfd_invx2 a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
.ends pfd_invx2

.subckt pfd_nand2 a b y vdd vss
xmna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pfd_nand2

* D = 1 flop of NAND latches, cleared by rstb. The master is set while clk
* is low and the slave takes it on the rising edge. held is the slave's own
* state, which falls only once the clear has been latched.
.subckt pfd_flop clk rstb q held vdd vss
xt clk master_b armed vdd vss pfd_nand2
xm rstb armed master_b vdd vss pfd_nand2
xs clk armed set_b vdd vss pfd_nand2
xh set_b q_b held vdd vss pfd_nand2
xq rstb held q_b vdd vss pfd_nand2
xo q_b q vdd vss pfd_invx2
.ends pfd_flop

* Reset delay, the pump's narrowing cell with four of each device. Ramp current and ramp load
* scale together, so the delay is the cell's own and its mismatch is lower. reset rises once the
* ramp has tripped late and falls as soon as start_n rises.
.subckt pfd_ramp start_n vb reset vdd vss
xrsw ramp start_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4  $ switch only, the source below sets the ramp
xrsrc late_n vb ramp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  $ the pump's ramp source
xrclr late_n start_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4  $ clears the ramp within the reset release
xilp late late_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4  $ the pump's detecting inverter
xiln late late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4  $ as xilp
xnp0 nx0 start_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=4 mult=4  $ the pump's output stage, its enable held on
xnp1 nx1 late nx0 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=4 mult=4  $ as xnp0
xnp2 reset vss nx1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=4 mult=4  $ as xnp0
xnn0 reset start_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4  $ releases the reset
xnn1 reset late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4  $ as xnn0
.ends pfd_ramp

.subckt pfd ref div ibd up dn vdd vss
xup ref rstb up up_held vdd vss pfd_flop
xdn div rstb dn dn_held vdd vss pfd_flop

* ramp bias
* A copy of the pump's chain from ibp to vbt, with 11 units in place of 18 in the middle. The
* weaker ramp makes the lock pulse about 1.55 T_x, so the firing that reaches the pump (the lock
* pulse less T_x) follows T_x over the corners.
xrd_in ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15 mult=15  $ 15 units take the 5 uA of ibd
xrd_src vbd ibd vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=11 mult=11  $ about 3.7 uA, sets the lock pulse
xrd_sw rd_top vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  $ copy of the ramp switch drop
xrd_cs vbd vbd rd_top vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15 mult=15  $ diode, as the pump's vbt diode
xc_vbd vbd vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ about 2 pF against the ramp kicks

* reset path
* The reset asserts after the ramp but is released as soon as either
* flop holds its cleared state, which keeps the blind time short at 100 MHz.
xboth up_held dn_held both_b vdd vss pfd_nand2
xramp both_b vbd reset vdd vss pfd_ramp
xrst reset rstb vdd vss pfd_inv

cw1 up vss 3f
cw2 dn vss 3f
cw3 rstb vss 2f
.ends pfd
