* Band search, trim and lock of the whole transistor loop, restarted from a forced band below

.save v(hold) v(locked)

.control
set num_threads=1
set numdgt=12
set xtrtol=7
option klu
tran 25p $&band_stop 0 25p
rusage all

* restart edge, and the fall of hold when calibration hands over
meas tran restart_s when v(ref)=0.9 rise=1 td=$&restart_after
let restart_us = restart_s * 1e6
print restart_us
if v(hold)[length(v(hold)) - 1] < 0.9
  if vecmax(v(hold)) > 0.9
    meas tran release_s when v(hold)=0.9 fall=1 td=$&restart_s
    let band_search_us = (release_s - restart_s) * 1e6
    print band_search_us
  end
end
let vctl_end_v = v(vctl)[length(v(vctl)) - 1]
print vctl_end_v

* A lock that was lost before the end does not count, and after a loss the last one is timed.
if v(locked)[length(v(locked)) - 1] > 0.9
  meas tran lock_s when v(locked)=0.9 rise=last td=$&restart_s
  let locked_us = lock_s * 1e6
  let restart_to_lock_us = (lock_s - restart_s) * 1e6
  print locked_us
  print restart_to_lock_us
end

set wr_singlescale
set wr_vecnames
wrdata band_search.dat v(vctl) v(hold) v(off) v(locked)
.endc
