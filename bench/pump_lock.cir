* Pump bench circuit for lock-like firings: pump.cir with down to tap 0 of line B and both to tap 4

.param vhold_level=1.1

* supplies
vdd_src vdd 0 {vdd}
vhold_src vhold 0 {vhold_level}

* bias with the loads it has in the loop
xbias ibp ibs ibc ibd vdd 0 bias
xibs_diode ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40
xtrim_a ibs 0 0 0 0 0 vdd vbp_a vbn_a vdd 0 slots_trim
xtrim_b ibs 0 0 0 0 0 vdd vbp_b vbn_b vdd 0 slots_trim
xcml clk_idle outp outn ibc vdd 0 cmlbuf
xclk_idle vdd clk_idle vdd 0 pump_inv
cout_p outp 0 200f
cout_n outn 0 200f

* PFD with ref and div together
* Both inputs come from one edge, so each firing has the lock width of this corner. While route
* is low, up is passed on to tap 0 of line A while fire is high and to tap 4 while fire4 is high,
* down likewise to line B while fire_b or fire4 is high. Route high crosses them over, as the
* slot lines' input crossbar does with swap.
xref ref_in ref vdd 0 pump_inv
xdiv ref_in div vdd 0 pump_inv
xpfd ref div ibd up dn vdd 0 pfd
cw_up up 0 5f
cw_dn dn 0 5f
xgate req_a fire up_g vdd 0 pump_and

* taps 0 and 4 of each line, through the lines' own tap buffer
* A tap 0 is held high through its gate for the static currents, so the steering switch stays on
* while vctl steps. A mismatch sample draws its devices in the order of the instances, so the
* bench has as many transistors ahead of xcp as pump.cir, and the pump draws the same devices
* here as in the static run. The gates added for down and for tap 4 follow xcp.
xa_line up_g a_hold a_mid vdd 0 pump_nor
xa_tap a_mid a0 vdd 0 slots_tap
xidle_b vdd idle_b vdd 0 pump_inv
xb_tap b_mid b0 vdd 0 slots_tap
xidle vdd idle vdd 0 pump_inv
cw_a0 a0 0 5f
cw_b0 b0 0 5f

* refq
xrefq_line refq_in refq_n vdd 0 pump_inv
xrefq refq_n refq vdd 0 slots_invx4
cw_refq refq 0 15f

* logic levels through buffers, ppm and pr from the stimulus
vs0 s0_in 0 0
vs1 s1_in 0 0
voff off_in 0 0
xs0 s0_in s0 vdd 0 pump_buf
xs1 s1_in s1 vdd 0 pump_buf
xswap swap_in swap vdd 0 pump_buf
xppm ppm_in ppm vdd 0 pump_buf
xpr pr_in pr vdd 0 pump_buf
xoff off_in off vdd 0 pump_buf
xhold hold_in hold vdd 0 pump_buf
xcode0 code0_in code0 vdd 0 pump_buf
xcode1 code1_in code1 vdd 0 pump_buf
xcode2 code2_in code2 vdd 0 pump_buf
xcode3 code3_in code3 vdd 0 pump_buf
xcode4 code4_in code4 vdd 0 pump_buf
xcode5 code5_in code5 vdd 0 pump_buf

xcp a0 idle idle idle a4 idle_b idle_b idle_b b0 idle idle idle b4 idle_b idle_b idle_b refq s0 s1 swap ppm pr
+ code0 code1 code2 code3 code4 code5 off ibp vctl vhold hold vdd 0 cp
cw_vctl vctl 0 15f

* down to tap 0 of line B, and both to tap 4
xgate_b req_b fire_b dn_g vdd 0 pump_and
xb_line dn_g b_hold b_mid vdd 0 pump_nor
xgate_a4 req_a fire4 up_g4 vdd 0 pump_and
xa4_line up_g4 0 a4_mid vdd 0 pump_nor
xa4_tap a4_mid a4 vdd 0 slots_tap
xgate_b4 req_b fire4 dn_g4 vdd 0 pump_and
xb4_line dn_g4 0 b4_mid vdd 0 pump_nor
xb4_tap b4_mid b4 vdd 0 slots_tap
cw_a4 a4 0 5f
cw_b4 b4 0 5f

* input crossbar of the lines
xroute route_in route vdd 0 pump_buf
xroute_n route route_n vdd 0 pump_inv
xpick_a up dn route route_n req_a vdd 0 pump_pick
xpick_b dn up route route_n req_b vdd 0 pump_pick
