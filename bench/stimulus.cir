* Loop stimulus: supplies, 25 MHz reference and hold level

* supplies
vvdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference with 200 ps edges through a CMOS driver
vref_src ref_src 0 pulse(0 {vdd} {tref_first} 200p 200p 19.8n 40n)
xref_inv1 ref_src ref_b vdd_bench 0 stimulus_inverter
xref_inv2 ref_b ref vdd_bench 0 stimulus_inverter

.subckt stimulus_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends stimulus_inverter

* hold level for the pump's hold path
vvhold vhold_src 0 1.1
rvhold vhold_src vhold 1k
