* slotline: bias, PFD, slot lines and sampler, with the pump's input cells as the tap load

* Codes and modes come from the run's codes file, written by bench/slotline.sh. With
* start_high = 1 the reference rests high and falls first, so the edge that is timed enters a
* line that still carries the previous falling edge, as it does in trim mode.
.param period=40n first_edge=2n

vdd vdd 0 {vdd}
vss vss 0 0

xbias ibp ibs ibc ibd vdd vss bias
xpfd ref div ibd up dn vdd vss pfd
xslots up dn ref swap trim_a trim_b ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 ibs
+ a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 tap8 tap3 tap0 refq wide vdd vss slots
xsampler tap8 tap3 tap0 q8 q3 vdd vss sampler

* pump inputs
* The taps drive the pump's own select cells, with group A on tap 0 and group B on tap 4
* as the pump selects them without PPM. ibp sinks into a diode of 15 pump units.
xsel_a_low a0 a1 a2 a3 vss vdd vss vdd sel_a_low vdd vss cp_select
xsel_b_low b0 b1 b2 b3 vss vdd vss vdd sel_b_low vdd vss cp_select
xsel_a_high a4 a5 a6 a7 vss vdd vss vdd sel_a_high vdd vss cp_select
xsel_b_high b4 b5 b6 b7 vss vdd vss vdd sel_b_high vdd vss cp_select
xibp_load ibp ibp vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15 mult=15
xrefq_load refq refq_b vdd vss cp_inv

* div carries a copy of the gate load that the slot lines put on ref. up and dn then leave the
* PFD alike, as the loop holds them at lock, and the widths show the lines alone.
xdiv_load_n div_load div vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=0.15 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
xdiv_load_p div_load div vdd vdd sky130_fd_pr__pfet_01v8 w=7.3 l=0.15 ad=2.117 as=2.117 pd=15.18 ps=15.18
cdiv_load div vss 10f

* CML buffer's bias input
xibc_load ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads as in the core
cw1 ref vss 20f
cw2 div vss 10f
cw5 refq vss 10f
cw6 up vss 5f
cw7 dn vss 5f
cw8 a0 vss 5f
cw9 a1 vss 5f
cw10 a2 vss 5f
cw11 a3 vss 5f
cw12 a4 vss 5f
cw13 a5 vss 5f
cw14 a6 vss 5f
cw15 a7 vss 5f
cw16 b0 vss 5f
cw17 b1 vss 5f
cw18 b2 vss 5f
cw19 b3 vss 5f
cw20 b4 vss 5f
cw21 b5 vss 5f
cw22 b6 vss 5f
cw23 b7 vss 5f
cw24 tap8 vss 5f
cw25 tap3 vss 5f
cw26 tap0 vss 5f

.subckt slotline_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends slotline_inverter

.subckt slotline_level y vss value=0
vlevel level vss {value}
rlevel level y 1k
.ends slotline_level

* A mode input that the logic switches once, at a time past the run's end when it stays put
.subckt slotline_step y vss low=0 high=0 at=1
vlevel level vss pwl(0 {low} {at} {low} {at+200p} {high})
rlevel level y 1k
.ends slotline_step

* ref and div at equal phase, each through a driver like the reference's
vref ref_src 0 pulse({vdd*start_high} {vdd*(1-start_high)} {first_edge} 200p 200p {period/2-200p} {period})
vdiv div_src 0 pulse({vdd*start_high} {vdd*(1-start_high)} {first_edge} 200p 200p {period/2-200p} {period})
xref1 ref_src ref_b vdd vss slotline_inverter
xref2 ref_b ref vdd vss slotline_inverter
xdiv1 div_src div_b vdd vss slotline_inverter
xdiv2 div_b div vdd vss slotline_inverter

* swap toggles every period, 1 ns after the reference edge, as the logic drives it
vswap swap_src 0 pulse(0 {vdd} {first_edge+1n} 200p 200p {period-200p} {2*period})
xswap1 swap_src swap_b vdd vss slotline_inverter
xswap2 swap_b swap vdd vss slotline_inverter

* trim codes and modes
xta0 ta0 vss slotline_level value={vdd*(floor(ta_code/1)-2*floor(ta_code/2))}
xta1 ta1 vss slotline_level value={vdd*(floor(ta_code/2)-2*floor(ta_code/4))}
xta2 ta2 vss slotline_level value={vdd*(floor(ta_code/4)-2*floor(ta_code/8))}
xta3 ta3 vss slotline_level value={vdd*(floor(ta_code/8)-2*floor(ta_code/16))}
xta4 ta4 vss slotline_level value={vdd*(floor(ta_code/16)-2*floor(ta_code/32))}
xta5 ta5 vss slotline_level value={vdd*(floor(ta_code/32)-2*floor(ta_code/64))}
xtb0 tb0 vss slotline_level value={vdd*(floor(tb_code/1)-2*floor(tb_code/2))}
xtb1 tb1 vss slotline_level value={vdd*(floor(tb_code/2)-2*floor(tb_code/4))}
xtb2 tb2 vss slotline_level value={vdd*(floor(tb_code/4)-2*floor(tb_code/8))}
xtb3 tb3 vss slotline_level value={vdd*(floor(tb_code/8)-2*floor(tb_code/16))}
xtb4 tb4 vss slotline_level value={vdd*(floor(tb_code/16)-2*floor(tb_code/32))}
xtb5 tb5 vss slotline_level value={vdd*(floor(tb_code/32)-2*floor(tb_code/64))}
xtrima trim_a vss slotline_step low={vdd*trim_a_on} high={vdd} at={trim_from}
xtrimb trim_b vss slotline_step low={vdd*trim_b_on} high={vdd} at={trim_from}

* logic inputs
cq8 q8 0 5f
cq3 q3 0 5f
cwide wide 0 5f

* KLU runs these decks about a third faster than the default solver, with the same edge times.
.options method=trap klu
