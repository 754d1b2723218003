* CML clock buffer, resistive loads

.subckt cmlbuf clk outp outn ibc vdd vss

* true and complement drive
* The pass gate stands in for the first inverter of the true side, so gp and gn cross together.
xp1 n1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 n1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 gp n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 gp n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 n2 vss clk vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 n2 vdd clk vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 gn n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4 gn n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switching pair and loads
xn5 outn gp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn6 outp gn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* About 550 Ohm each, so 2 I R is near 0.9 V and R C stays below 130 ps with 200 fF.
xr1 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=3.4
xr2 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=3.4

* tail mirror, 15 x 50 uA
xn7 ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn8 tail ibc vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* wire loads
cw1 gp vss 2f
cw2 gn vss 2f
cw3 outp vss 5f
cw4 outn vss 5f

.ends cmlbuf
