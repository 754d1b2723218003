* Pump bench circuit: bias with its loads, PFD, tap buffers and register clocking around the pump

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
* Both inputs come from one edge, so each firing has the lock width of this corner. Only up is
* passed on, to tap 0 of line A, and only while fire is high.
xref ref_in ref vdd 0 pump_inv
xdiv ref_in div vdd 0 pump_inv
xpfd ref div ibd up dn vdd 0 pfd
cw_up up 0 5f
cw_dn dn 0 5f
xgate up fire up_g vdd 0 pump_and

* tap 0 of each line
* A tap is held high through its own buffer for the static currents, so the steering switch
* stays on while vctl steps.
xa_line up_g a_hold a_mid vdd 0 pump_nor
xa_tap a_mid a0 vdd 0 slots_tap
xb_line b_hold b_mid vdd 0 pump_inv
xb_tap b_mid b0 vdd 0 slots_tap
xidle vdd idle vdd 0 pump_inv
cw_a0 a0 0 5f
cw_b0 b0 0 5f

* refq
xrefq_line refq_in refq_n vdd 0 pump_inv
xrefq refq_n refq vdd 0 slots_invx4
cw_refq refq 0 15f

* logic levels through buffers
vs0 s0_in 0 0
vs1 s1_in 0 0
vppm ppm_in 0 0
vpr pr_in 0 0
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

xcp a0 idle idle idle idle idle idle idle b0 idle idle idle idle idle idle idle refq s0 s1 swap ppm pr
+ code0 code1 code2 code3 code4 code5 off ibp vctl vhold hold vdd 0 cp
cw_vctl vctl 0 15f
