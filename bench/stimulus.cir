* Loop stimulus: supplies, 25 MHz reference, static codes and logic reset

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

* static codes through a source resistance
.subckt stimulus_level y vdd vss value=0
vlevel lv vss {value*vdd}
rlevel lv y 1k
.ends stimulus_level

xband0 band0 vdd 0 stimulus_level value={floor(band_code/1)%2}
xband1 band1 vdd 0 stimulus_level value={floor(band_code/2)%2}
xband2 band2 vdd 0 stimulus_level value={floor(band_code/4)%2}
xband3 band3 vdd 0 stimulus_level value={floor(band_code/8)%2}
xta0 ta0 vdd 0 stimulus_level value={floor(trim_a_code/1)%2}
xta1 ta1 vdd 0 stimulus_level value={floor(trim_a_code/2)%2}
xta2 ta2 vdd 0 stimulus_level value={floor(trim_a_code/4)%2}
xta3 ta3 vdd 0 stimulus_level value={floor(trim_a_code/8)%2}
xta4 ta4 vdd 0 stimulus_level value={floor(trim_a_code/16)%2}
xta5 ta5 vdd 0 stimulus_level value={floor(trim_a_code/32)%2}
xtb0 tb0 vdd 0 stimulus_level value={floor(trim_b_code/1)%2}
xtb1 tb1 vdd 0 stimulus_level value={floor(trim_b_code/2)%2}
xtb2 tb2 vdd 0 stimulus_level value={floor(trim_b_code/4)%2}
xtb3 tb3 vdd 0 stimulus_level value={floor(trim_b_code/8)%2}
xtb4 tb4 vdd 0 stimulus_level value={floor(trim_b_code/16)%2}
xtb5 tb5 vdd 0 stimulus_level value={floor(trim_b_code/32)%2}
xm0 m0 vdd 0 stimulus_level value=0
xm1 m1 vdd 0 stimulus_level value=0
xm2 m2 vdd 0 stimulus_level value=0
xm3 m3 vdd 0 stimulus_level value=0
xm4 m4 vdd 0 stimulus_level value=1
xtrima trim_a vdd 0 stimulus_level value=0
xtrimb trim_b vdd 0 stimulus_level value=0
xhold hold vdd 0 stimulus_level value=0
xppmen ppm_en vdd 0 stimulus_level value=1
xpren pr_en vdd 0 stimulus_level value=1
vvhold vhold_src 0 1.1
rvhold vhold_src vhold 1k

* pump held off until its registers have taken a code from the logic
* They load on the falling edge of refq, so before the first reference edge they hold whatever
* state they powered up in, and the pump would fire at a random code on the divider's edges.
voff off_src 0 pwl(0 {vdd} {t_pump_on} {vdd} {t_pump_on+0.2e-9} 0)
roff off_src off 1k

* power-on reset pulse, released before the first reference edge
* The reset must fall after time zero, because the logic's asynchronous reset acts on an edge and
* its outputs stay unknown until then, which the bridges pass on as mid-rail pump codes.
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 30n 0 30.2n {vdd})
rrst rst_src rst_n 1k

* sampler input load on tap8
xsampler_load tap8 tap8_b vdd 0 stimulus_inverter
