* Sense-amplifier flip-flops that sample tap8 and tap3 on the rising reference edge

* StrongARM latch, evaluating while clk is high
* The tail is driven by clk itself with no buffer between. The input pair's drains are not
* precharged, which starts the outputs moving sooner after the edge.
.subckt sampler_latch plus minus clk set_b reset_b vdd vss
xmtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmplus xplus plus tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmminus xminus minus tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnp set_b reset_b xplus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnm reset_b set_b xminus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp set_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpm reset_b set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharge
xmcp set_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcm reset_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw1 set_b vss 1f
cw2 reset_b vss 1f
.ends sampler_latch

.subckt sampler_nand2 a b y vdd vss
xmna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends sampler_nand2

.subckt sampler_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends sampler_inv

* latch and SR stage for one tap
* The latch decides some 15 to 60 ps after clk crosses mid-supply, slowest at ss. The tap
* enters through an inverter on the minus side, whose delay follows the latch's over the
* corners, so the sampling instant stays within a few picoseconds of the reference edge.
.subckt sampler_flop d vref clk q vdd vss
xdin d d_b vdd vss sampler_inv
xsa vref d_b clk set_b reset_b vdd vss sampler_latch
xs set_b q_b held vdd vss sampler_nand2
xr reset_b held q_b vdd vss sampler_nand2
xo q_b q vdd vss sampler_inv
.ends sampler_flop

.subckt sampler d8 d3 clk q8 q3 vdd vss

* half-supply reference
* Both resistors are of one kind, so the threshold stays at vdd/2, where the tap's edge time
* is defined. The capacitor takes the latches' kickback.
xrtop vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=40
xrbot vref vss vss sky130_fd_pr__res_high_po w=0.35 l=40
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xf8 d8 vref clk q8 vdd vss sampler_flop
xf3 d3 vref clk q3 vdd vss sampler_flop

cw1 vref vss 2f
cw2 clk vss 2f
.ends sampler
