* Supply-proportional current reference, I = vdd / (2 R_bias), with four PMOS outputs

.subckt bias ibp ibs ibc ibd vdd vss

* half-supply reference
xrtop vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbot vref vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* amplifier tail
* The tail hangs on its own resistor instead of the mirror, so the loop cannot rest in its zero-current state.
xrstart vdd vtail vss sky130_fd_pr__res_high_po w=0.35 l=100
xmntd vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnt tail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* error amplifier
xmn1 load vset tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 pg vref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 load load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 pg load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc pg vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* bias resistor, about 90 kOhm
xmset vset pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xrbias vset vss vss sky130_fd_pr__res_high_po w=0.35 l=88

* outputs in 5 uA units
xmop ibp pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmos ibs pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmoc ibc pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10
xmod ibd pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias
