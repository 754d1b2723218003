* Modulator logic in d_cosim between the deck's 1.8 V nets, supplied from vdd and 0

* inputs to digital
.model logic_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=20p fall_delay=20p)
alogic_adc [ref rst_n ppm_en pr_en m0 m1 m2 m3 m4]
+ [logic_in0 logic_in1 logic_in2 logic_in3 logic_in4 logic_in5 logic_in6 logic_in7 logic_in8] logic_adc

* Icarus image of rtl/cosim_top.sv
* ngspice lowers the case of sim_args, so the image is linked into the run
* folder under a lowercase name.
.model logic_cosim d_cosim(simulation="ivlng" sim_args=["./cosim.vvp"] delay=50p)
* ivlng takes the first node of a list as the most significant bit of the
* Verilog vector, so both lists run from the top bit down to bit 0.
alogic_cosim [logic_in8 logic_in7 logic_in6 logic_in5 logic_in4 logic_in3 logic_in2 logic_in1 logic_in0]
+ [logic_out10 logic_out9 logic_out8 logic_out7 logic_out6 logic_out5 logic_out4 logic_out3 logic_out2
+ logic_out1 logic_out0] logic_cosim

* back to analog
.model logic_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p)
alogic_dac [logic_out0 logic_out1 logic_out2 logic_out3 logic_out4 logic_out5 logic_out6 logic_out7
+ logic_out8 logic_out9 logic_out10]
+ [logic_s0_ideal logic_s1_ideal logic_swap_ideal logic_ppm_ideal logic_pr_ideal logic_code0_ideal
+ logic_code1_ideal logic_code2_ideal logic_code3_ideal logic_code4_ideal logic_code5_ideal] logic_dac

* output drivers
.subckt logic_driver a y vdd vss
xmp1 yb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn1 yb a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 y yb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 y yb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends logic_driver

xlogic_s0 logic_s0_ideal s0 vdd 0 logic_driver
xlogic_s1 logic_s1_ideal s1 vdd 0 logic_driver
xlogic_swap logic_swap_ideal swap vdd 0 logic_driver
xlogic_ppm logic_ppm_ideal ppm vdd 0 logic_driver
xlogic_pr logic_pr_ideal pr vdd 0 logic_driver
xlogic_code0 logic_code0_ideal code0 vdd 0 logic_driver
xlogic_code1 logic_code1_ideal code1 vdd 0 logic_driver
xlogic_code2 logic_code2_ideal code2 vdd 0 logic_driver
xlogic_code3 logic_code3_ideal code3 vdd 0 logic_driver
xlogic_code4 logic_code4_ideal code4 vdd 0 logic_driver
xlogic_code5 logic_code5_ideal code5 vdd 0 logic_driver
