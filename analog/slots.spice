* slots: input crossbar, two trimmed slot lines, refq replica and wide flag

.subckt slots_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends slots_inv

.subckt slots_tap a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
.ends slots_tap

.subckt slots_invx4 a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
.ends slots_invx4

.subckt slots_nand2 a b y vdd vss
xmna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends slots_nand2

.subckt slots_nor2 a b y vdd vss
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmpa y a mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends slots_nor2

.subckt slots_aoi22 a1 a2 b1 b2 y vdd vss
xmna1 y a1 na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna2 na a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb1 y b1 nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb2 nb b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpa1 pm a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa2 pm a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb1 y b1 pm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb2 y b2 pm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends slots_aoi22

.subckt slots_aoi222 a1 a2 b1 b2 c1 c2 y vdd vss
xmna1 y a1 na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna2 na a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb1 y b1 nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb2 nb b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc1 y c1 nc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc2 nc c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc1 pc c1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpc2 pc c2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpb1 pb b1 pc vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpb2 pb b2 pc vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpa1 y a1 pb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpa2 y a2 pb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends slots_aoi222

.subckt slots_dff d ck ckb q vdd vss
* master
xmt1n m ckb d vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmt1p m ck d vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmi1n mb m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmi1p mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmf1n m ck f1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf1nb f1n mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf1p m ckb f1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf1pb f1p mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave
xmt2n s ck mb vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmt2p s ckb mb vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmi2n q s vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmi2p q s vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmf2n s ckb f2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf2nb f2n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf2p s ck f2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf2pb f2p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends slots_dff

* The starving devices sit next to the output, so the output ramps at the
* starved current once the previous stage's slow edge has opened the switch.
.subckt slots_stage a y vbp vbn vdd vss
xmsp pm a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcp y vbp pm vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcn y vbn nm vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsn nm a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends slots_stage

.subckt slots_cell x xn tap vbp vbn vdd vss
xs1 x s1 vbp vbn vdd vss slots_stage
xs2 s1 s2 vbp vbn vdd vss slots_stage
xs3 s2 s3 vbp vbn vdd vss slots_stage
xs4 s3 s4 vbp vbn vdd vss slots_stage
xs5 s4 s5 vbp vbn vdd vss slots_stage
xs6 s5 xn vbp vbn vdd vss slots_stage

* The tap buffer is drawn larger than a plain inverter. Its extra gate
* load on s5 balances the rise and fall ramps, which keeps
* the pulse width along the line.
xt s5 tap vdd vss slots_tap
.ends slots_cell

.subckt slots_line in t0 t1 t2 t3 t4 t5 t6 t7 t8 vbp vbn vdd vss
* entry, shaped like the end of a cell so tap 0 matches the others
xin in in_n vdd vss slots_inv
xe1 in_n e1 vbp vbn vdd vss slots_stage
xe2 e1 x0 vbp vbn vdd vss slots_stage
xt0 e1 t0 vdd vss slots_tap
xc0 x0 x1 t1 vbp vbn vdd vss slots_cell
xc1 x1 x2 t2 vbp vbn vdd vss slots_cell
xc2 x2 x3 t3 vbp vbn vdd vss slots_cell
xc3 x3 x4 t4 vbp vbn vdd vss slots_cell
xc4 x4 x5 t5 vbp vbn vdd vss slots_cell
xc5 x5 x6 t6 vbp vbn vdd vss slots_cell
xc6 x6 x7 t7 vbp vbn vdd vss slots_cell
xc7 x7 x8 t8 vbp vbn vdd vss slots_cell
cw1 x8 vss 2f
.ends slots_line

.subckt slots_trim ibn t0 t1 t2 t3 t4 t5 vbp vbn vdd vss
* sinks, base of 40 LSB and a binary code on top
* The kit draws one mismatch sample an instance and scales it by mult alone, so every array
* carries mult beside m to match as the units it holds.
xmbase vbp ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40
xmb0 sw0 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0 vbp t0 sw0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1 sw1 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xms1 vbp t1 sw1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2 sw2 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xms2 vbp t2 sw2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb3 sw3 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xms3 vbp t3 sw3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb4 sw4 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xms4 vbp t4 sw4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb5 sw5 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
xms5 vbp t5 sw5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias diodes
xmdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmmp vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* Every stage couples its edges into the bias through its starving
* devices, so the bias nodes get large decoupling to avoid delay kicks.
xcp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw1 vbp vss 5f
cw2 vbn vss 5f
.ends slots_trim

.subckt slots up dn ref swap trim_a trim_b ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 ibs a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 tap8 tap3 tap0 refq wide vdd vss
* bias and trims
xmibs ibs ibs vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40
xtrima ibs ta0 ta1 ta2 ta3 ta4 ta5 vbp_a vbn_a vdd vss slots_trim
xtrimb ibs tb0 tb1 tb2 tb3 tb4 tb5 vbp_b vbn_b vdd vss slots_trim

* refq replica, two cells on line A's bias
xrqi ref ref_b vdd vss slots_inv
xrqs ref_b rq0 vbp_a vbn_a vdd vss slots_stage
xrq0 rq0 rq1 rq_t1 vbp_a vbn_a vdd vss slots_cell
xrq1 rq1 rq2 rq_t2 vbp_a vbn_a vdd vss slots_cell
xrqb1 rq_t2 refq_b vdd vss slots_inv
xrqb2 refq_b refq vdd vss slots_invx4
cw1 rq2 vss 2f
cw2 rq_t1 vss 2f

* falling-edge clock
xck refq ck vdd vss slots_inv
xckb ck ckb vdd vss slots_inv

* crossbar
xswap swap ck ckb swap_q vdd vss slots_dff
xswapb swap_q swap_qb vdd vss slots_inv
xsua trim_a swap_q sel_ua vdd vss slots_nor2
xsda trim_a swap_qb sel_da vdd vss slots_nor2
xsdb trim_b swap_q sel_db vdd vss slots_nor2
xsub trim_b swap_qb sel_ub vdd vss slots_nor2
xina up sel_ua dn sel_da ref trim_a in_a vdd vss slots_aoi222
xinb dn sel_db up sel_ub ref trim_b in_b vdd vss slots_aoi222

* lines
xla in_a a0 a1 a2 a3 a4 a5 a6 a7 a8 vbp_a vbn_a vdd vss slots_line
xlb in_b b0 b1 b2 b3 b4 b5 b6 b7 b8 vbp_b vbn_b vdd vss slots_line

* tap8, tap3 and tap0 of the line under trim
* The selects on taps 0 and 3 load them a little more than the others. The line bench
* measures every tap, so the model carries the few picoseconds that this adds.
xtbb trim_b trim_b_n vdd vss slots_inv
xt8m a8 trim_b_n b8 trim_b tap8_b vdd vss slots_aoi22
xt8 tap8_b tap8 vdd vss slots_invx4
xt3m a3 trim_b_n b3 trim_b tap3_b vdd vss slots_aoi22
xt3 tap3_b tap3 vdd vss slots_invx4

* The sampler is clocked by tap 0 of the same line, so tap 8 is judged against the next period's
* tap 0 and the line's entry drops out of the trim. The clock select is the data selects' cell,
* enabled only while a line is under trim to keep the sampler still in lock.
xtab trim_a trim_a_n vdd vss slots_inv
xtae trim_a_n trim_b en_a vdd vss slots_nor2
xt0m a0 en_a b0 trim_b tap0_b vdd vss slots_aoi22
xt0 tap0_b tap0 vdd vss slots_invx4

* wide detector
* We time the phase error itself (up XOR dn) against two line stages, so
* the threshold holds at every corner whatever the PFD's reset delay.
xupn up up_n vdd vss slots_inv
xdnn dn dn_n vdd vss slots_inv
xerr up dn_n up_n dn err_b vdd vss slots_aoi22
xerrn err_b err vdd vss slots_inv
xerd1 err err_d1 vbp_a vbn_a vdd vss slots_stage
xerd2 err_d1 err_d2 vbp_a vbn_a vdd vss slots_stage
xset err err_d2 set_b vdd vss slots_nand2

* Clear while ref and refq are both low, after the register has taken the
* latch. The latch is set-dominant, so a late error still counts.
xclr ref_b ck clr_b vdd vss slots_nand2
xlat1 set_b seen_b seen vdd vss slots_nand2
xlat2 clr_b seen seen_b vdd vss slots_nand2
xwide seen ck ckb wide vdd vss slots_dff

cw3 in_a vss 2f
cw4 in_b vss 2f
cw5 refq vss 5f
cw6 vbp_a vss 10f
cw7 vbn_a vss 10f
cw8 vbp_b vss 10f
cw9 vbn_b vss 10f
.ends slots

