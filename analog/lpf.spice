* ossa-spread loop filter

.subckt lpf vctl vdd vss
xr vctl vz vss sky130_fd_pr__res_high_po w=1.41 l=42.15
xcz vz vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 m=16
xcp vctl vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends lpf
