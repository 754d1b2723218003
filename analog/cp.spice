* ossa-spread charge pump: slot select with pulse repeat, narrowing and a steered binary DAC

* Every device that sits in a unit array carries mult beside m. The kit draws one threshold
* mismatch for an instance and scales it by 1/sqrt(l w mult), so without mult an array of 128
* units would mismatch like a single unit.

* MIM capacitors are arrays of equal units with m, because the kit's generator draws at most
* 30 um a side.

.subckt cp_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet for even edges
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
.ends cp_inv

* Inverter of twice the minimum width
.subckt cp_inv2 a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice the nfet for even edges
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum
.ends cp_inv2

* Register taken on the falling edge of ck, q = d and en
.subckt cp_flop d en ck ckn q qn vdd vss
xgpa dn d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ input nand, light load on the logic
xgpb dn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xgpa
xgna dn d mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pair, twice the inverter's width
xgnb mid en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xgna

* master, open while ck is high
xtmn m ck dn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, writes the drawn m within the clock pulse
xtmp m ckn dn vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ pass gate, twice the nfet
xim m mb vdd vss cp_inv2  $ drives q through the slave as it opens
xkmp m mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long keeper, loses to the pass gate
xkmn m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, about 22 uA at ff -40 C, so a write of 1 wins

* slave, open while ck is low
xtsn q ckn mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
xtsp q ck mb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pass gate, twice the nfet
xis q qn vdd vss cp_inv2  $ drives qn across to the code driver
xksp q qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long keeper, loses to the pass gate
xksn q qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xkmn
.ends cp_flop

* Latch open while ck is high, fed with the inverted data
.subckt cp_latch dn ck ckn q qn vdd vss
xtn qn ck dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
xtp qn ckn dn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pass gate, twice the nfet
xi qn q vdd vss cp_inv  $ minimum inverter
xkp qn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long keeper, loses to the pass gate
xkn qn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xkmn in cp_flop
.ends cp_latch

* Code bit driver, c and c_n each from its own inverter
.subckt cp_code_drive q qn c c_n vdd vss
xcp c qn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice the slave's inverter, for the DAC gates
xcn c qn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xcp
xnp c_n q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as xcp
xnn c_n q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xcp
.ends cp_code_drive

* One of four taps, sel_n low while the chosen tap is high
.subckt cp_select t0 t1 t2 t3 s0 s0n s1 s1n sel_n vdd vss
xa01pa xa01 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ stacked pull-up, twice the pull-down
xa01pb xa01 s0n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as xa01pa
xa01pc y01 t1 xa01 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as xa01pa
xa01pd y01 s0 xa01 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as xa01pa
xa01na y01 t0 ya01 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pair, twice the inverter's width
xa01nb ya01 s0n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xa01na
xa01nc y01 t1 za01 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xa01na
xa01nd za01 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xa01na
xa23pa xa23 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as xa01pa
xa23pb xa23 s0n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as xa01pa
xa23pc y23 t3 xa23 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as xa01pa
xa23pd y23 s0 xa23 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as xa01pa
xa23na y23 t2 ya23 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xa01na
xa23nb ya23 s0n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xa01na
xa23nc y23 t3 za23 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xa01na
xa23nd za23 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xa01na
xm0n sel_n s1n y01 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
xm0p sel_n s1 y01 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pass gate, twice the nfet
xm1n sel_n s1 y23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
xm1p sel_n s1n y23 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pass gate, twice the nfet
.ends cp_select

* Narrowing by T_x: narrow rises T_x after sel_n falls and follows its rising edge at once.
* T_x is the time that a copy of the pump's own bias current (vbt) takes to charge late_n. It
* moves from 2.6 ns at tt to 3.1 ns at ss, where long-channel stages would spread by 2 ns.
* en_n low lets the pulse through.
.subckt cp_narrow sel_n en_n vbt narrow vdd vss
xrsw ramp sel_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ switch only, the source below sets the ramp
xrsrc late_n vbt ramp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirrors the vbt diode, sets T_x = 2.5 ns with the late_n load
xrclr late_n sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ resets the ramp well within a pulse gap
xil late_n late vdd vss cp_inv  $ minimum inverter
xnp0 nx0 sel_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ three in series, three times the pull-down
xnp1 nx1 late nx0 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ as xnp0
xnp2 narrow en_n nx1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ as xnp0
xnn0 narrow sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
xnn1 narrow late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
xnn2 narrow en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
.ends cp_narrow

* Output crossbar, undoes the swap of the slot lines
.subckt cp_cross la lb swap swap_n up dn vdd vss
xuan up swap_n la vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
xuap up swap la vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pass gate, twice the nfet
xubn up swap lb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
xubp up swap_n lb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pass gate, twice the nfet
xdbn dn swap_n lb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
xdbp dn swap lb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pass gate, twice the nfet
xdan dn swap la vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
xdap dn swap_n la vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pass gate, twice the nfet
.ends cp_cross

* Both groups merged and gated by stop, then split into on and on_n. The pass gate stands in for
* an inverter on the true side, so on and on_n cross together.
.subckt cp_merge fa fb stop on on_n vdd vss
xop0 ox fa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series, four times the pull-down
xop1 any_n fb ox vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as xop0
xon0 any_n fa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
xon1 any_n fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
xgp0 gx any_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.1 ps=7.1  $ drives the splitter, twice xop0
xgp1 req stop gx vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.1 ps=7.1  $ as xgp0
xgn0 req any_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, for the splitter load
xgn1 req stop vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xgn0
xtn on vdd req vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ delay of the inverter below
xtp on vss req vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as xtn
xip on_n req vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives two gate drivers
xin on_n req vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xip
.ends cp_merge

* Delay of a steering release, with the third stage brought out for the held pull-on
* The first three stages are long rather than loaded by capacitors, so the cell has as many
* devices as four minimum inverters and every later mismatch draw of the pump stays where it was.
.subckt cp_late a y third vdd vss
x1p n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ length sets the hold, centred over the corners
x1n n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as x1p
x2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as x1p
x2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as x1p
x3p third n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as x1p
x3n third n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as x1p
x4p y third vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, drives the release
x4n y third vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as x4p
.ends cp_late

* Steering gate drivers
* A switch is pulled on at once and, when its pulse ends, held at its cascode level for the
* cp_late delay before it is let go. Both switches of a pair sit at the same gate level while they
* overlap, so the hand-over is the same at both edges and for both pairs, and the released gate
* reaches its rail well within the shortest firing. The overlap moves ndac and pdac by a few mV,
* and its length sets how the two edges balance, so the delay's stage length is chosen to centre the
* offset of a lock-like firing on nominal devices over the corners.
* Every pass is a full transmission gate, whose two halves kick the gate in opposite directions.
* vcp and vcn sit near mid-rail, where at ss, 1.71 V and -40 C standard devices have little drive
* left, so a pfet pass alone let the up gate creep towards vcp for some 2 ns. The nfet halves are
* lvt, which also keeps the down gate's approach to vcn short there.
.subckt cp_drive_up on on_n gate vcp vdd vss
xlate on late late_n vdd vss cp_late  $ hold and release delay
xon gate on_n vcp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ pfet half of the pass
xonn gate on vcp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ narrower than xon, because near vcp the lvt half kicks the gate harder per width
xhold gate late_n vcp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds the gate through the overlap
xholdn gate late vcp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same size as xhold
xoff1 rel on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cuts the release at once when the pulse starts
xoff2 gate late rel vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lets the gate go after the delay
.ends cp_drive_up

.subckt cp_drive_dn on on_n gate vcn vdd vss
xlate on_n late_n late vdd vss cp_late  $ hold and release delay
xon vcn on gate vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ nfet half of the pass
xonp vcn on_n gate vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same size as xon, so the two gate kicks cancel
xhold vcn late gate vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ holds the gate through the overlap
xholdp vcn late_n gate vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same size as xhold
xoff1 rel on_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cuts the release at once when the pulse starts
xoff2 gate late_n rel vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lets the gate go after the delay
.ends cp_drive_dn

.subckt cp a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 refq s0 s1 swap ppm pr code0 code1 code2 code3 code4 code5 off ibp vctl vhold hold vdd vss

* refq clocks
* rq and rqb both come from rqx, rq through an inverter and rqb through an always-on pass gate
* of about the same delay, so the two cross together instead of an inverter delay apart. The
* last stages sit at the end of the subcircuit with the code drivers (see there).
* The stages are sized for the drawn clock wiring, some 120 fF on each of rq and rqb with 29 fF
* between them, and give the registers the edges that they had with 6 fF of wire.
xck1 refq rqn vdd vss cp_inv2  $ a light load on refq
xck2p rqd rqn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=5 mult=5  $ drives the splitter
xck2n rqd rqn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=5 mult=5  $ as xck2p
xck3p rqx rqd vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.1 ps=7.1 m=10 mult=10  $ drives rqb through the pass gate
xck3n rqx rqd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=10 mult=10  $ as xck3p

* group A registers, falling refq
* s is taken only with ppm, so without PPM the groups fall back to taps 0 and 4. The release of
* off and hold is taken here too (run_a, and pr only with run), so the pump starts on a refq edge.
xra_s0 s0 ppm rq rqb sa0 sa0_n vdd vss cp_flop  $ register cell
xra_s1 s1 ppm rq rqb sa1 sa1_n vdd vss cp_flop  $ register cell
xra_swap swap vdd rq rqb swap_a swap_a_n vdd vss cp_flop  $ register cell
xra_pr pr run rq rqb pr_a pr_a_n vdd vss cp_flop  $ register cell
xra_run run vdd rq rqb run_a run_a_n vdd vss cp_flop  $ register cell
xra_c0 code0 vdd rq rqb c0_r c0_r_n vdd vss cp_flop  $ register cell
xra_c1 code1 vdd rq rqb c1_r c1_r_n vdd vss cp_flop  $ register cell
xra_c2 code2 vdd rq rqb c2_r c2_r_n vdd vss cp_flop  $ register cell
xra_c3 code3 vdd rq rqb c3_r c3_r_n vdd vss cp_flop  $ register cell
xra_c4 code4 vdd rq rqb c4_r c4_r_n vdd vss cp_flop  $ register cell
xra_c5 code5 vdd rq rqb c5_r c5_r_n vdd vss cp_flop  $ register cell

* group B registers
* Latches open while refq is high. Group A holds still then, so group B follows it on the rising
* edge and needs no master of its own.
xrb_s0 sa0_n rq rqb sb0 sb0_n vdd vss cp_latch  $ latch cell
xrb_s1 sa1_n rq rqb sb1 sb1_n vdd vss cp_latch  $ latch cell
xrb_swap swap_a_n rq rqb swap_b swap_b_n vdd vss cp_latch  $ latch cell
xrb_pr pr_a_n rq rqb pr_b pr_b_n vdd vss cp_latch  $ latch cell

* selects: tap s in group A, tap s + 4 in group B
xga_la a0 a1 a2 a3 sa0 sa0_n sa1 sa1_n ga_la_sel vdd vss cp_select  $ select cell
xga_lb b0 b1 b2 b3 sa0 sa0_n sa1 sa1_n ga_lb_sel vdd vss cp_select  $ select cell
xgb_la a4 a5 a6 a7 sb0 sb0_n sb1 sb1_n gb_la_sel vdd vss cp_select  $ select cell
xgb_lb b4 b5 b6 b7 sb0 sb0_n sb1 sb1_n gb_lb_sel vdd vss cp_select  $ select cell

* narrowing, group A once running, group B only with pr
xna_la ga_la_sel run_a_n vbt ga_la_narrow vdd vss cp_narrow  $ narrowing cell
xna_lb ga_lb_sel run_a_n vbt ga_lb_narrow vdd vss cp_narrow  $ narrowing cell
xnb_la gb_la_sel gb_off vbt gb_la_narrow vdd vss cp_narrow  $ narrowing cell
xnb_lb gb_lb_sel gb_off vbt gb_lb_narrow vdd vss cp_narrow  $ narrowing cell
* Group B's latches keep their power-up state until the first rising refq after group A has loaded,
* so group B also waits for run_a.
xgbp0 gb_off pr_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ nand, drives two narrowing cells
xgbp1 gb_off run_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as xgbp0
xgbn0 gb_off pr_b gbx vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ stacked pair, as strong as the pull-up
xgbn1 gbx run_a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as xgbn0

* output crossbars
xxa ga_la_narrow ga_lb_narrow swap_a swap_a_n fa_up fa_dn vdd vss cp_cross  $ crossbar cell
xxb gb_la_narrow gb_lb_narrow swap_b swap_b_n fb_up fb_dn vdd vss cp_cross  $ crossbar cell

* off and hold
xstp0 stx off vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ nor pull-up, two in series
xstp1 run hold stx vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as xstp0
xstn0 run off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
xstn1 run hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
xstop run stop vdd vss cp_inv  $ minimum inverter, static
xholdn hold hold_n vdd vss cp_inv  $ minimum inverter, static

* up and down requests, built alike
xmu fa_up fb_up stop up_on up_on_n vdd vss cp_merge  $ merge cell
xmd fa_dn fb_dn stop dn_on dn_on_n vdd vss cp_merge  $ merge cell
xdu_v up_on up_on_n gate_up_vctl vcp vdd vss cp_drive_up  $ up driver to vctl switch
xdu_d up_on_n up_on gate_up_dummy vcp vdd vss cp_drive_up  $ up driver to dummy switch
xdd_v dn_on dn_on_n gate_dn_vctl vcn vdd vss cp_drive_dn  $ down driver to vctl switch
xdd_d dn_on_n dn_on gate_dn_dummy vcn vdd vss cp_drive_dn  $ down driver to dummy switch

* current DAC, code x LSB
* A unit is 1 x 6 um (nfet) or 3 x 6 um (pfet) at about 0.33 uA, in moderate inversion. The long
* units keep the mismatch of a leg within about 0.3 % at code 8 and need about 0.25 V of headroom.
* A leg that the code leaves out is steered to the rail (dump switch) rather than turned off, so its
* units stay in saturation and a code change leaves the gate charge on ibp and vbp alone.
xdn_sw0 ndac c0 dn_leg0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ narrow, because every leg's drain loads ndac (see the steering); about 2 mV across it at full current
xdn_dump0 vdd c0_n dn_leg0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xdn_sw0
xdn_cs0 dn_leg0 ibp vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ 4 units, 1 LSB
xdn_sw1 ndac c1 dn_leg1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2  $ scaled with its leg
xdn_dump1 vdd c1_n dn_leg1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2  $ as xdn_sw1
xdn_cs1 dn_leg1 ibp vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ 2 LSB
xdn_sw2 ndac c2 dn_leg2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4  $ scaled with its leg
xdn_dump2 vdd c2_n dn_leg2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4  $ as xdn_sw2
xdn_cs2 dn_leg2 ibp vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16  $ 4 LSB
xdn_sw3 ndac c3 dn_leg3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8  $ scaled with its leg
xdn_dump3 vdd c3_n dn_leg3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8  $ as xdn_sw3
xdn_cs3 dn_leg3 ibp vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32  $ 8 LSB
xdn_sw4 ndac c4 dn_leg4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16  $ scaled with its leg
xdn_dump4 vdd c4_n dn_leg4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16  $ as xdn_sw4
xdn_cs4 dn_leg4 ibp vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64  $ 16 LSB
xdn_sw5 ndac c5 dn_leg5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32  $ scaled with its leg
xdn_dump5 vdd c5_n dn_leg5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32  $ as xdn_sw5
xdn_cs5 dn_leg5 ibp vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=128 mult=128  $ 32 LSB
xup_sw0 pdac c0_n up_leg0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ narrow like xdn_sw0; about 3 mV across it at full current
xup_dump0 vss c0 up_leg0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xup_sw0
xup_cs0 up_leg0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4  $ 4 units, 1 LSB
xup_sw1 pdac c1_n up_leg1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2  $ scaled with its leg
xup_dump1 vss c1 up_leg1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2  $ as xup_sw1
xup_cs1 up_leg1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8 mult=8  $ 2 LSB
xup_sw2 pdac c2_n up_leg2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ scaled with its leg
xup_dump2 vss c2 up_leg2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ as xup_sw2
xup_cs2 up_leg2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16  $ 4 LSB
xup_sw3 pdac c3_n up_leg3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ scaled with its leg
xup_dump3 vss c3 up_leg3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ as xup_sw3
xup_cs3 up_leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=32 mult=32  $ 8 LSB
xup_sw4 pdac c4_n up_leg4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16  $ scaled with its leg
xup_dump4 vss c4 up_leg4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16  $ as xup_sw4
xup_cs4 up_leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=64 mult=64  $ 16 LSB
xup_sw5 pdac c5_n up_leg5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32  $ scaled with its leg
xup_dump5 vss c5 up_leg5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32  $ as xup_sw5
xup_cs5 up_leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=128 mult=128  $ 32 LSB

* steering switches
* Both pairs have the same gate area, so their drivers see the same load. The source node of a pair
* sits a little higher or lower with the vctl switch on than with the dummy switch on, by the two
* switches' threshold mismatch. That node's charge goes out through the vctl switch as a firing
* starts and through the dummy switch as it ends, so every firing leaves the capacitance of ndac or
* pdac times that mismatch on vctl. The code switches on those nodes are therefore kept narrow.
xst_dv vctl gate_dn_vctl ndac vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  $ lvt like the up pair, so it conducts as early in its gate swing
xst_dd dummy gate_dn_dummy ndac vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  $ as xst_dv
xst_uv vctl gate_up_vctl pdac vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  $ lvt for headroom at vctl 1.3 V, gate area of xst_dv
xst_ud dummy gate_up_dummy pdac vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  $ as xst_uv

* mirror references
* ibp sinks into 15 units. The up side takes a copy of 60 units through an nfet mirror and a pfet
* diode of 60 units, four times the reference, because their mismatch is the up path's alone.
xrn_sw rn_mid vdd rn_leg vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4  $ copy of a code switch, as in a 16-unit leg
xrn_cs rn_leg ibp vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15 mult=15  $ 15 units take the 5 uA of ibp
xrn_st ibp vcn rn_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ steering switch at the same current density
xrc_sw rc_mid vdd rc_leg vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16  $ copy of a code switch, as in a 64-unit leg
xrc_cs rc_leg ibp vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=60 mult=60  $ 60 units, 20 uA
xrc_st vbp vcn rc_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  $ steering switch at the same current density
xrp_sw rp_mid vss rp_leg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16  $ copy of a code switch, as in a 64-unit leg
xrp_cs rp_leg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=60 mult=60  $ 60 units, 20 uA
xrp_st vbp vcp rp_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  $ steering switch at the same current density

* ramp bias for the narrowing
* Kept apart from vbp, because every ramp start kicks its gate node and would modulate the pump.
xrt_src vbt ibp vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=18 mult=18  $ 6 uA, sets T_x = 2.6 ns
xrt_sw rt_top vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  $ copy of the ramp switch drop
xrt_cs vbt vbt rt_top vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15 mult=15  $ diode, sets the ramp current with xrsrc
xc_vbt vbt vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4  $ about 2 pF against the ramp kicks

* cascode biases
* vcn is fed from the vcp diode, not from vbp, because vbp needs vcn to exist. Every firing draws
* some 100 fC from vcn and vcp for the steering gates, so both diodes run at 16 to 24 uA to keep
* the cascodes from sagging under a steady firing rate.
xbp_src vcp ibp vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=72 mult=72  $ 24 uA
xbp_dio vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=9 mult=9  $ sets pdac through the steering switch, 0.32 V below vdd at ff, 125 C and 1.71 V, which leaves the up sources their headroom at vctl 1.3 V
xbn_src vcn vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 mult=6  $ two thirds of the vcp diode, 16 uA
xbn_dio vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 mult=12  $ long, sets ndac near 0.26 V under firing (code 32, tt)
* Large decoupling here, because every firing charges the steering gates from vcn and vcp. A step
* of vcn or vcp moves ndac or pdac with it, and part of that DAC drain charge then goes to vctl.
xc_vcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9  $ about 16 pF, keeps the step near 1 mV a firing
xc_vcp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9  $ about 16 pF, as xc_vcn
xc_vbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ about 0.5 pF beside the DAC gates
xc_ibp ibp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ about 0.5 pF beside the DAC gates

* replica buffer for the dummy branch
xbi_vn buf_in hold_n vctl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input select, static
xbi_vp buf_in hold vctl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input select, static
xbi_hn buf_in hold vhold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input select, static
xbi_hp buf_in hold_n vhold vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input select, static
xba_fb ba_d1 dummy ba_tail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  $ native pair works down to vctl 0.5 V, four units for a few mV of offset
xba_in ba_o1 buf_in ba_tail vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  $ as xba_fb
xba_l1 ba_d1 ba_d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror load, puts ba_d1 near ba_o1 so the native pair has little systematic offset
xba_l2 ba_o1 ba_d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as xba_l1
xba_t ba_tail ibp vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15 mult=15  $ 5 uA tail
xba_o dummy ba_o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=10 mult=10  $ sources both sinks and a full down current at vctl 1.35 V, where the native pair leaves ba_o1 little room
xba_s dummy ibp vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=60 mult=60  $ 20 uA standing sink, so the output stage never starves
xc_miller ba_o1 dummy sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=4  $ about 1.6 pF, compensation
xc_dummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=23.65 l=23.65 m=9  $ about 10 pF, holds the dummy while the buffer answers a firing of one side

* code sink of the buffer
* The sink follows the code's upper three bits, so the buffer can take a full up current while
* down goes to vctl. Its bias has a node of its own, because switching a leg kicks it.
xbs_src vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=15 mult=15  $ 15 up units, 5 uA
xbs_dio vbs vbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode
xc_vbs vbs vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ about 0.5 pF against the leg kicks
xbs_sw3 dummy c3 bs_leg3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light load on the code register
xbs_cs3 bs_leg3 vbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ about 8 LSB
xbs_sw4 dummy c4 bs_leg4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2  $ scaled with its leg
xbs_cs4 bs_leg4 vbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4  $ about 16 LSB
xbs_sw5 dummy c5 bs_leg5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ scaled with its leg
xbs_cs5 bs_leg5 vbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8  $ about 32 LSB

* hold path to vctl, at most 1.5 kOhm with the buffer
xhold_swn vctl hold dummy vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, low on-resistance near vhold
xhold_swp vctl hold_n dummy vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide, low on-resistance near vhold

* The kit draws mismatch device by device in netlist order, so devices added to this block go
* below all others, and every mismatch sample keeps its draws for the devices above.

* refq clock splitter, last stages
xck4p rq rqx vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=8 mult=8  $ drives 15 registers
xck4n rq rqx vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8 mult=8  $ as xck4p
xck5n rqb vdd rqx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8  $ narrow units, so rqb falls no sooner than rq rises
xck5p rqb vss rqx vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=8 mult=8  $ rqb crosses rq within about 40 ps at every corner

* code drivers
* The DAC switch gates (about 120 fF on bit 4 and 240 fF on bit 5) hang on drivers of their own.
* On the register's storage node they sat, through the open slave, on the master's keeper loop.
xdc0 c0_r c0_r_n c0 c0_n vdd vss cp_code_drive  $ driver cell
xdc1 c1_r c1_r_n c1 c1_n vdd vss cp_code_drive  $ driver cell
xdc2 c2_r c2_r_n c2 c2_n vdd vss cp_code_drive  $ driver cell
xdc3 c3_r c3_r_n c3 c3_n vdd vss cp_code_drive  $ driver cell
xdc4 c4_r c4_r_n c4 c4_n vdd vss cp_code_drive  $ driver cell
xdc5 c5_r c5_r_n c5 c5_n vdd vss cp_code_drive  $ driver cell

.ends cp
