* Settling run at N = 32: the reference side of the loop on transistors, with the oscillator and
* dividers replaced by a phase model fitted to the transistor oscillator of this corner (vco_fit.spice,
* written by measure tune). The divider lags the reference by 0.5 ns at the start. The logic
* acquires with one firing a period and turns PPM and PR on after the preset lock count of periods
* without wide, and the last 20 periods are the hold. Steps, xtrtol, reltol and length come from
* settle_run.spice, which the bench writes for each corner.

.param tref_first=58n t_div_first=58.5n

xcore ref div vctl q8 q3 refq wide ibc
+ ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 trim_a trim_b
+ s0 s1 swap ppm pr code0 code1 code2 code3 code4 code5 off hold vhold
+ vdd 0 pll_core

* CML buffer's bias input
xibc_load ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* oscillator and divide by 32 as phase
.include vco_fit.spice
bdiv_phase div_model 0 v = time < 45n ? 0 : {vdd}/2*(1 + tanh(40*sin(2*pi*((vco_fnom*time + v(vco_phase))/32 - vco_fnom*t_div_first/32))))
xdiv_inv1 div_model div_b vdd 0 stimulus_inverter
xdiv_inv2 div_b div vdd 0 stimulus_inverter

.ic v(vctl)={vco_vnom} v(xcore.xlpf.vz)={vco_vnom} v(vco_phase)=0

.options method=trap
.save v(ref) v(div) i(vvdd) v(vctl) v(swap) v(ppm) v(off)
+ v(xcore.xcp.fa_up) v(xcore.xcp.fb_up) v(xcore.xcp.fa_dn) v(xcore.xcp.fb_dn)

.control
set num_threads=1
set numdgt=12
option klu
tran $&settle_step $&settle_stop 0 $&settle_step_max
rusage all
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(ref) v(div) i(vvdd) v(vctl) v(swap) v(ppm) v(off) v(xcore.xcp.fa_up) v(xcore.xcp.fb_up) v(xcore.xcp.fa_dn) v(xcore.xcp.fb_dn)
.endc
