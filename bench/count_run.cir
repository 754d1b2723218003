* Two periods with the pump off, then the ten counted periods

.control
set num_threads=1
set numdgt=12
set xtrtol=7
option klu
tran 25p $&t_stop 0 25p
set wr_singlescale
set wr_vecnames
wrdata count.dat v(ref) v(div) v(clk) i(vvdd) v(vctl) v(xpll.xcore.xlpf.vz) v(off) v(xpll.xcore.up) v(xpll.xcore.dn) v(xpll.xcore.xcp.fa_up) v(xpll.xcore.xcp.fa_dn)
rusage all
.endc
