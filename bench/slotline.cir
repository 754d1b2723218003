* slotline: pfd and slots at the narrowest lock pulse, swap toggling every period

.param ta_code=31 tb_code=31
.param period=40n first_edge=2n

vdd vdd 0 {vdd}
vss vss 0 0

* ref and div, equal phase, through CMOS inverter pairs
* The slots take ref from a driver of their own, and div_mid drives a spare
* to match, so the PFD's ref and div nodes see equal loads and edges.
vref ref_src 0 pulse(0 {vdd} {first_edge} 200p 200p {period/2-200p} {period})
vdiv div_src 0 pulse(0 {vdd} {first_edge} 200p 200p {period/2-200p} {period})
xref1n ref_mid ref_src vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref1p ref_mid ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2n ref ref_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref2p ref ref_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefs_n ref_slots ref_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefs_p ref_slots ref_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiv1n div_mid div_src vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiv1p div_mid div_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiv2n div div_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiv2p div div_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdivs_n div_spare div_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivs_p div_spare div_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* swap changes 1 ns after the ref edge and is taken on the falling edge of refq
vswap swap 0 pulse(0 {vdd} {first_edge+1n} 200p 200p {period-200p} {2*period})
vtrima trim_a 0 0
vtrimb trim_b 0 0

* trim codes
vta0 ta0 0 {vdd*(floor(ta_code/1)-2*floor(ta_code/2))}
vta1 ta1 0 {vdd*(floor(ta_code/2)-2*floor(ta_code/4))}
vta2 ta2 0 {vdd*(floor(ta_code/4)-2*floor(ta_code/8))}
vta3 ta3 0 {vdd*(floor(ta_code/8)-2*floor(ta_code/16))}
vta4 ta4 0 {vdd*(floor(ta_code/16)-2*floor(ta_code/32))}
vta5 ta5 0 {vdd*(floor(ta_code/32)-2*floor(ta_code/64))}
vtb0 tb0 0 {vdd*(floor(tb_code/1)-2*floor(tb_code/2))}
vtb1 tb1 0 {vdd*(floor(tb_code/2)-2*floor(tb_code/4))}
vtb2 tb2 0 {vdd*(floor(tb_code/4)-2*floor(tb_code/8))}
vtb3 tb3 0 {vdd*(floor(tb_code/8)-2*floor(tb_code/16))}
vtb4 tb4 0 {vdd*(floor(tb_code/16)-2*floor(tb_code/32))}
vtb5 tb5 0 {vdd*(floor(tb_code/32)-2*floor(tb_code/64))}

* stands in for the bias block
iibs vdd ibs 10u

xpfd ref div up dn vdd vss pfd
xslots up dn ref_slots swap trim_a trim_b ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 ibs
+ a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 tap8 refq wide vdd vss slots

* pump mux inputs and register clocks
ca0 a0 0 5f
ca1 a1 0 5f
ca2 a2 0 5f
ca3 a3 0 5f
ca4 a4 0 5f
ca5 a5 0 5f
ca6 a6 0 5f
ca7 a7 0 5f
cb0 b0 0 5f
cb1 b1 0 5f
cb2 b2 0 5f
cb3 b3 0 5f
cb4 b4 0 5f
cb5 b5 0 5f
cb6 b6 0 5f
cb7 b7 0 5f
ctap8 tap8 0 5f
crefq refq 0 20f

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 325n 0 10p
let half = v(vdd)[0]/2
let full = v(vdd)[0]
set half = "$&half"
set full = "$&full"

wrdata slotline.dat v(swap) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7)

* fifth period, well clear of the start-up
let t_ref = -1
let t_up = -1
let t_up_end = -1
let t_refs = -1
let t_refq = -1
let t_a0 = -1
let t_tap8 = -1
meas tran t_ref when v(ref)=$half rise=5
let t_from = t_ref - 2n
meas tran t_up when v(up)=$half rise=1 td=$&t_from
meas tran t_up_end when v(up)=$half fall=1 td=$&t_up
meas tran t_refs when v(ref_slots)=$half rise=5
meas tran t_refq when v(refq)=$half rise=1 td=$&t_refs
meas tran t_a0 when v(a0)=$half rise=1 td=$&t_from
let t_late = t_a0 + 20n
meas tran t_tap8 when v(tap8)=$half rise=1 td=$&t_late
if t_ref < 0 | t_up < 0 | t_up_end < 0 | t_refs < 0 | t_refq < 0 | t_a0 < 0 | t_tap8 < 0
  echo ERROR: a measure of the slot run found no edge
  quit 1
end
let pfd_pulse_ns = (t_up_end - t_up)*1e9
let refq_delay_ns = (t_refq - t_refs)*1e9
let cell_delay_a_ns = (t_tap8 - t_a0)*1e9/8
print pfd_pulse_ns refq_delay_ns cell_delay_a_ns

* Line B reaches tap8 only in trim mode, so we rerun briefly with ref fed
* into it. The first edge after the operating point runs slow, so we time
* the second.
alter vtrimb dc=$full
tran 10p 100n 0 10p
let t_b0 = -1
let t_tap8b = -1
meas tran t_b0 when v(b0)=$half rise=2
let t_late = t_b0 + 20n
meas tran t_tap8b when v(tap8)=$half rise=1 td=$&t_late
if t_b0 < 0 | t_tap8b < 0
  echo ERROR: a measure of the trim run found no edge
  quit 1
end
let cell_delay_b_ns = (t_tap8b - t_b0)*1e9/8
print cell_delay_b_ns
quit 0
.endc
.end
