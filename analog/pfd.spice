* Tri-state PFD with a widened common reset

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

* Two resistor-starved inverter stages of res_high_po into MIM caps make
* the reset delay t_rst + T_x.
.subckt pfd_delay a y vdd vss
xi1 a d1 vdd vss pfd_inv
xr1 d1 r1 vss sky130_fd_pr__res_high_po w=0.35 l=66
xc1 r1 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xi2 r1 d2 vdd vss pfd_inv
xr2 d2 r2 vss sky130_fd_pr__res_high_po w=0.35 l=66
xc2 r2 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xi3 r2 d3 vdd vss pfd_inv
xi4 d3 y vdd vss pfd_inv
.ends pfd_delay

.subckt pfd ref div up dn vdd vss
xup ref rstb up up_held vdd vss pfd_flop
xdn div rstb dn dn_held vdd vss pfd_flop

* reset path
* The reset asserts through the delay but is released as soon as either
* flop holds its cleared state, which keeps the blind time short at 100 MHz.
xboth up_held dn_held both_b vdd vss pfd_nand2
xbi both_b both vdd vss pfd_inv
xdly both both_late vdd vss pfd_delay
xrst both both_late rstb vdd vss pfd_nand2

cw1 up vss 3f
cw2 dn vss 3f
cw3 rstb vss 2f
.ends pfd
