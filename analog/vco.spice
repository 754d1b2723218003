* Regulated three-stage ring oscillator with a 4-bit capacitor bank and a 1.8 V level restorer

.subckt vco vctl band0 band1 band2 band3 clk vdd vss

* control reference, about 50 uA at vctl 1.1 V
* Every current in the block is a copy of this one, so vctl sets the ring's current and vdd does
* not. A constant share would hold the ring supply up until the follower turns on, which leaves
* each band flat over the lower half of the control range.
xmvi pref vctl nvi vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.8 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ native, so it still conducts at the bottom of the control range, length off the 0.6 um bin edge
xrvi nvi vss vss sky130_fd_pr__res_high_po w=0.35 l=18  $ about 18 kOhm
xmpref pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8  $ wide and lvt, so xmvi keeps its drain headroom up to vctl 1.3 V at ss 1.71 V -40 C
xmptail vbn pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=13 mult=13  $ 1.6 x reference into the tail diode
xmnbias vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one sixteenth of a ring tail

* regulator
* Up to the lock point xmfix feeds nearly all of the ring current, so the ring tunes as a
* current-fed ring and K_vco/f stays between 0.65 and 0.95 per volt. The follower conducts from
* about vctl 1.1 V up and holds vring just below vctl. Its length is kept off 0.6 um, the edge
* between two model bins. Without ngbehavior=hsa ngspice takes the shorter bin there and the
* follower carries several times the current that the sign-off runs see.
xmfol vdd vctl vring vss sky130_fd_pr__nfet_03v3_nvt w=42 l=0.55 ad=12.18 as=12.18 pd=84.58 ps=84.58  $ native, so vring can reach vctl
xmfix vring pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=150 mult=150  $ 19 x reference, about 0.9 mA at vctl 1.1 V
xcdec vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ about 1.8 pF against the ring's supply ripple
cw1 vring vss 10f

* ring
xmp1 n2 n1 vring vring sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=13 mult=13  $ lvt at its shortest, a standard pfet barely conducts at 1 V
xmn1 n2 n1 t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=13 mult=13  $ twice minimum length against flicker noise
xmt1 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16  $ starves the falling edge with a copy of the reference, its depth sets K_vco/f
xmp2 n3 n2 vring vring sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=13 mult=13  $ as stage 1
xmn2 n3 n2 t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=13 mult=13  $ as stage 1
xmt2 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16  $ as stage 1
xmp3 n1 n3 vring vring sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=13 mult=13  $ as stage 1
xmn3 n1 n3 t3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=13 mult=13  $ as stage 1
xmt3 t3 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16  $ as stage 1
cw2 n1 vss 5f
cw3 n2 vss 5f
cw4 n3 vss 5f

* band select, active low
* A band bit at 0 connects its capacitors, so band 15 is the fastest.
xmbp0 sel0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter, static load
xmbn0 sel0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter, static load
xmbp1 sel1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter, static load
xmbn1 sel1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter, static load
xmbp2 sel2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter, static load
xmbn2 sel2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter, static load
xmbp3 sel3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter, static load
xmbn3 sel3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter, static load

* capacitor bank, 56 fF unit on every ring node
xcb01 n1 s01 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3  $ 1 unit
xms01 s01 sel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch scaled with its capacitor
xcb02 n2 s02 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3  $ 1 unit
xms02 s02 sel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch scaled with its capacitor
xcb03 n3 s03 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3  $ 1 unit
xms03 s03 sel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch scaled with its capacitor
xcb11 n1 s11 sky130_fd_pr__cap_mim_m3_1 w=7.495 l=7.495  $ 2 units
xms11 s11 sel1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch scaled with its capacitor
xcb12 n2 s12 sky130_fd_pr__cap_mim_m3_1 w=7.495 l=7.495  $ 2 units
xms12 s12 sel1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch scaled with its capacitor
xcb13 n3 s13 sky130_fd_pr__cap_mim_m3_1 w=7.495 l=7.495  $ 2 units
xms13 s13 sel1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch scaled with its capacitor
xcb21 n1 s21 sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6  $ 4 units
xms21 s21 sel2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch scaled with its capacitor
xcb22 n2 s22 sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6  $ 4 units
xms22 s22 sel2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch scaled with its capacitor
xcb23 n3 s23 sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6  $ 4 units
xms23 s23 sel2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch scaled with its capacitor
xcb31 n1 s31 sky130_fd_pr__cap_mim_m3_1 w=14.991 l=14.991  $ 8 units
xms31 s31 sel3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ switch scaled with its capacitor
xcb32 n2 s32 sky130_fd_pr__cap_mim_m3_1 w=14.991 l=14.991  $ 8 units
xms32 s32 sel3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ switch scaled with its capacitor
xcb33 n3 s33 sky130_fd_pr__cap_mim_m3_1 w=14.991 l=14.991  $ 8 units
xms33 s33 sel3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ switch scaled with its capacitor

* level restorer
xcc n3 ri sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 50 fF, well above the inverter's input
xrfb ri ro vss sky130_fd_pr__res_high_po w=0.35 l=100  $ about 100 kOhm, biases ri at the trip point
xmrp ro ri vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small, it idles at its trip point
xmrn ro ri vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, it idles at its trip point
cw5 ri vss 2f

* output buffer
xmbp rb ro vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fanout of about 3
xmbn rb ro vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fanout of about 3
xmop clk rb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ drives div2 and cmlbuf, 15 to 30 fF
xmon clk rb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ drives div2 and cmlbuf, 15 to 30 fF

.ends vco
