* pll_logic in d_cosim between the deck's 1.8 V nets, supplied from vdd and 0

* inputs to digital
.model logic_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=20p fall_delay=20p)
alogic_adc [ref div wide q8 q3] [logic_ref logic_in2 logic_in3 logic_in4 logic_in5] logic_adc

* register preset
* preset.vec holds the reset, a burst of logic clock edges that writes the registers while the
* oscillator starts, and a last write of control with enable that lands on the first reference
* edge. The burst reaches the logic alone, never the PFD.
.model logic_preset d_source(input_file="preset.vec")
alogic_preset [logic_burst logic_in1 logic_in6 logic_in10 logic_in9 logic_in8 logic_in7
+ logic_in18 logic_in17 logic_in16 logic_in15 logic_in14 logic_in13 logic_in12 logic_in11] logic_preset
.model logic_or d_or(rise_delay=1p fall_delay=1p)
alogic_clock [logic_ref logic_burst] logic_in0 logic_or

* Icarus image of rtl/cosim_top.sv
* ngspice lowers the case of sim_args, so the image is linked into the run
* folder under a lowercase name.
.model logic_cosim d_cosim(simulation="ivlng" sim_args=["./cosim_logic.vvp"] delay=50p)
* ivlng takes the first node of a list as the most significant bit of the
* Verilog vector, so both lists run from the top bit down to bit 0. It hangs on an
* output vector wider than 32 bits, so the wrapper leaves out m and the fail flags.
alogic_cosim [logic_in18 logic_in17 logic_in16 logic_in15 logic_in14 logic_in13 logic_in12
+ logic_in11 logic_in10 logic_in9 logic_in8 logic_in7 logic_in6 logic_in5 logic_in4 logic_in3
+ logic_in2 logic_in1 logic_in0]
+ [logic_out31 logic_out30 logic_out29 logic_out28 logic_out27 logic_out26 logic_out25 logic_out24
+ logic_out23 logic_out22 logic_out21 logic_out20 logic_out19 logic_out18 logic_out17 logic_out16
+ logic_out15 logic_out14 logic_out13 logic_out12 logic_out11 logic_out10 logic_out9 logic_out8
+ logic_out7 logic_out6 logic_out5 logic_out4 logic_out3 logic_out2 logic_out1 logic_out0] logic_cosim

* back to analog
.model logic_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p)
alogic_dac [logic_out0 logic_out1 logic_out2 logic_out3 logic_out4 logic_out5 logic_out6 logic_out7
+ logic_out8 logic_out9 logic_out10 logic_out11 logic_out12 logic_out13 logic_out14 logic_out15
+ logic_out16 logic_out17 logic_out18 logic_out19 logic_out20 logic_out21 logic_out22 logic_out23
+ logic_out24 logic_out25 logic_out26 logic_out27 logic_out28 logic_out29 logic_out30 logic_out31]
+ [logic_band0 logic_band1 logic_band2 logic_band3 logic_ta0 logic_ta1 logic_ta2 logic_ta3
+ logic_ta4 logic_ta5 logic_tb0 logic_tb1 logic_tb2 logic_tb3 logic_tb4 logic_tb5 logic_trim_a
+ logic_trim_b logic_s0 logic_s1 logic_swap logic_ppm logic_pr logic_code0 logic_code1 logic_code2
+ logic_code3 logic_code4 logic_code5 logic_off_n logic_hold locked] logic_dac

* output drivers
.subckt logic_driver a y vdd vss
xmp1 yb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn1 yb a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 y yb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 y yb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends logic_driver
* off comes from the logic inverted (rtl/cosim_top.sv), so it has one stage more
.subckt logic_driver_n a y vdd vss
xmp0 ya a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn0 ya a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf ya y vdd vss logic_driver
.ends logic_driver_n

* The band outputs are driven in the count run only, because the settling run's oscillator is a
* fitted phase model.
xlogic_ta0 logic_ta0 ta0 vdd 0 logic_driver
xlogic_ta1 logic_ta1 ta1 vdd 0 logic_driver
xlogic_ta2 logic_ta2 ta2 vdd 0 logic_driver
xlogic_ta3 logic_ta3 ta3 vdd 0 logic_driver
xlogic_ta4 logic_ta4 ta4 vdd 0 logic_driver
xlogic_ta5 logic_ta5 ta5 vdd 0 logic_driver
xlogic_tb0 logic_tb0 tb0 vdd 0 logic_driver
xlogic_tb1 logic_tb1 tb1 vdd 0 logic_driver
xlogic_tb2 logic_tb2 tb2 vdd 0 logic_driver
xlogic_tb3 logic_tb3 tb3 vdd 0 logic_driver
xlogic_tb4 logic_tb4 tb4 vdd 0 logic_driver
xlogic_tb5 logic_tb5 tb5 vdd 0 logic_driver
xlogic_trim_a logic_trim_a trim_a vdd 0 logic_driver
xlogic_trim_b logic_trim_b trim_b vdd 0 logic_driver
xlogic_s0 logic_s0 s0 vdd 0 logic_driver
xlogic_s1 logic_s1 s1 vdd 0 logic_driver
xlogic_swap logic_swap swap vdd 0 logic_driver
xlogic_ppm logic_ppm ppm vdd 0 logic_driver
xlogic_pr logic_pr pr vdd 0 logic_driver
xlogic_code0 logic_code0 code0 vdd 0 logic_driver
xlogic_code1 logic_code1 code1 vdd 0 logic_driver
xlogic_code2 logic_code2 code2 vdd 0 logic_driver
xlogic_code3 logic_code3 code3 vdd 0 logic_driver
xlogic_code4 logic_code4 code4 vdd 0 logic_driver
xlogic_code5 logic_code5 code5 vdd 0 logic_driver
xlogic_off logic_off_n off vdd 0 logic_driver_n
xlogic_hold logic_hold hold vdd 0 logic_driver
