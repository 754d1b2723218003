* ossa-spread loop filter

.subckt lpf vctl vdd vss
xr vctl vz vss sky130_fd_pr__res_high_po w=1.41 l=42.15  $ 10 kOhm, wide so its noise and mismatch stay low, same resistor as the pump's bias
xcz vz vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 m=16  $ 80 pF in 16 units of 5 pF, zero about eight times below crossover
xcp vctl vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF, smooths the pump's pulses without eating phase margin
.ends lpf
