* slotline lines run: lock pulses through both lines, then the reference through both in trim mode

* The lines carry lock pulses until the timed pulse has passed, and the codes file switches trim
* mode on at trim_from. Two reference edges later the timed edge enters a line that holds the
* falling edge of the period before, as in trim mode, with the slot bias still settled.
.control
set num_threads=1

* The run first stops at t_check, once the timed pulse has left both lines and the trim edge has
* entered them. The timed pulse's delay to tap 8 then gives the stop time for the trim edge.
stop when time gt $&t_check
tran $&t_step $&t_stop 0 $&t_step
let half = v(vdd)[0]/2
set half = "$&half"
set pulse = "$&timed"
let trim_edge = timed + 2

* lock pulse at the PFD output
let t_ref = -1
let t_up = -1
let t_up_end = -1
let t_dn = -1
let t_dn_end = -1
let t_refq = -1
meas tran t_ref when v(ref)=$half rise=$pulse
let t_from = t_ref - 2n
meas tran t_up when v(up)=$half rise=1 td=$&t_from
meas tran t_up_end when v(up)=$half fall=1 td=$&t_up
meas tran t_dn when v(dn)=$half rise=1 td=$&t_from
meas tran t_dn_end when v(dn)=$half fall=1 td=$&t_dn
meas tran t_refq when v(refq)=$half rise=1 td=$&t_ref
if t_ref < 0 | t_up < 0 | t_up_end < t_up | t_dn < 0 | t_dn_end < t_dn | t_refq < 0
  echo ERROR: the lines run found no lock pulse at the PFD
  quit 1
end
let refq_delay = t_refq - t_ref
echo "lock refq $&refq_delay"
let up_width = t_up_end - t_up
let dn_width = t_dn_end - t_dn
echo "lock pfd_up $&up_width"
echo "lock pfd_dn $&dn_width"

* Lock pulse at every tap, from the mean of the up and dn edges. The swap sent the pulse one
* period earlier from the other PFD output, and the width is the mean of the two.
let t_in = (t_up + t_dn)/2
let t_last = t_in
foreach line a b
  let t_from = t_in
  foreach tap 0 1 2 3 4 5 6 7 8
    set node = "$line$tap"
    if $tap = 8
      set node = "xslots.$line$tap"
    end
    let t_rise = -1
    let t_fall = -1
    meas tran t_rise when v($node)=$half rise=1 td=$&t_from
    meas tran t_fall when v($node)=$half fall=1 td=$&t_rise
    if t_rise < 0 | t_fall < t_rise
      echo ERROR: the lines run found no whole lock pulse on $node
      quit 1
    end
    let t_early = t_rise - 42n
    let t_rise_early = -1
    let t_fall_early = -1
    meas tran t_rise_early when v($node)=$half rise=1 td=$&t_early
    meas tran t_fall_early when v($node)=$half fall=1 td=$&t_rise_early
    if t_rise_early < 0 | t_fall_early < t_rise_early | t_rise_early > t_rise - 30n
      echo ERROR: the lines run found no earlier lock pulse on $node
      quit 1
    end
    let delay = t_rise - t_in
    let width = (t_fall - t_rise + t_fall_early - t_rise_early)/2
    echo "lock $node $&delay $&width"
    let t_from = t_rise
  end
  if t_rise > t_last
    let t_last = t_rise
  end
end

* Stop once the trim edge has had the slower line's lock delay to tap 8, with 2 % and 1 ns to
* spare for its own select and the tap8 pin. Both add some 0.2 ns to the lock pulse's path.
let t_ref = -1
meas tran t_ref when v(ref)=$half rise=$&trim_edge
if t_ref < 0
  echo ERROR: the lines run found no reference edge in trim mode
  quit 1
end
let t_end = t_ref + 1.02 * (t_last - t_in) + 1n
delete all
stop when time gt $&t_end
resume

* reference edge in trim mode through both lines, each tap from the edge found at the tap before,
* and at the sampler's tap 8 and clock, where line B shows
foreach line a b
  let t_from = t_ref
  foreach tap 0 1 2 3 4 5 6 7 8
    set node = "$line$tap"
    if $tap = 8
      set node = "xslots.$line$tap"
    end
    let t_tap = -1
    meas tran t_tap when v($node)=$half rise=1 td=$&t_from
    if t_tap < 0
      echo ERROR: the lines run found no rising edge on $node in trim mode
      quit 1
    end
    if $tap = 0
      let delay = t_tap - t_ref
      echo "trim $node $&delay"
      let t_first = t_tap
    end
    let t_from = t_tap
  end
  let delay = t_tap - t_ref
  echo "trim $node $&delay"
end
* A pin follows its line tap by less than one time step at ff, and meas misses a crossing in the
* step that straddles td, so each pin is searched from two steps before its tap's edge.
let t_tap8 = -1
let t_tap0 = -1
let pin8_from = t_from - 2 * t_step
let pin0_from = t_first - 2 * t_step
meas tran t_tap8 when v(tap8)=$half rise=1 td=$&pin8_from
meas tran t_tap0 when v(tap0)=$half rise=1 td=$&pin0_from
if t_tap8 < 0 | t_tap0 < 0
  echo ERROR: the lines run found no rising edge at the sampler in trim mode
  quit 1
end
let delay = t_tap8 - t_ref
echo "trim tap8 $&delay"
let delay = t_tap0 - t_ref
echo "trim tap0 $&delay"
quit 0
.endc
