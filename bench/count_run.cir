* Fourteen reference periods of the whole loop, the reference 0.5 ns ahead of the divider

.control
set num_threads=1
set numdgt=12
set xtrtol=7
option klu
tran 25p $&t_stop 0 25p
set wr_singlescale
set wr_vecnames
wrdata count.dat v(ref) v(div) v(clk) i(vvdd) v(vctl)
.endc
