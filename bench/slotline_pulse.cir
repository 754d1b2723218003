* slotline pulse run: the PFD's lock pulse through both lines, swap changing every period

* A 1 TOhm shunt on every node lets the operating point converge at ff when the crossbar's swap
* register rests with its input at a rail, where KLU's gmin and source stepping both failed. It
* carries under 2 pA.
.options rshunt=1e12

.control
set num_threads=1

* The run first stops at t_check, once the pulse before the timed one has left both lines. Its
* fall at tap 8, one period on and with 2 % and 1 ns to spare, is the stop time.
stop when time gt $&t_check
tran $&t_step $&t_stop 0 $&t_step
let half = v(vdd)[0]/2
set half = "$&half"
let before = timed - 1
let t_before = -1
let t_ref = -1
meas tran t_before when v(ref)=$half rise=$&before
meas tran t_ref when v(ref)=$half rise=$&timed
if t_before < 0 | t_ref < 0
  echo ERROR: the pulse run found no reference edges
  quit 1
end
let t_out = t_before
foreach line a b
  let t_from = t_before
  foreach tap 0 1 2 3 4 5 6 7 8
    set node = "$line$tap"
    if $tap = 8
      set node = "xslots.$line$tap"
    end
    let t_rise = -1
    meas tran t_rise when v($node)=$half rise=1 td=$&t_from
    if t_rise < 0
      echo ERROR: the pulse run found no pulse before the timed one on $node
      quit 1
    end
    let t_from = t_rise
  end
  let t_fall = -1
  meas tran t_fall when v($node)=$half fall=1 td=$&t_rise
  if t_fall < t_rise
    echo ERROR: the pulse run found no pulse before the timed one on $node
    quit 1
  end
  if t_fall > t_out
    let t_out = t_fall
  end
end
let t_end = t_ref + 1.02 * (t_out - t_before) + 1n
delete all
stop when time gt $&t_end
resume

set wr_singlescale
set wr_vecnames
wrdata slotline.dat v(xslots.swap_q) v(up) v(dn) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(xslots.a8) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(xslots.b8)

set pulse = "$&timed"

* up and dn at the PFD output
* They are found from the reference edge, because the PFD can come out of the operating point
* with up and dn high, which adds a falling edge to each at the start.
let t_up = -1
let t_up_end = -1
let t_dn = -1
let t_dn_end = -1
let t_ref = -1
let t_refq = -1
meas tran t_ref when v(ref)=$half rise=$pulse
let t_from = t_ref - 2n
meas tran t_up when v(up)=$half rise=1 td=$&t_from
meas tran t_up_end when v(up)=$half fall=1 td=$&t_up
meas tran t_dn when v(dn)=$half rise=1 td=$&t_from
meas tran t_dn_end when v(dn)=$half fall=1 td=$&t_dn
meas tran t_refq when v(refq)=$half rise=1 td=$&t_ref
if t_ref < 0 | t_up < 0 | t_up_end < t_up | t_dn < 0 | t_dn_end < t_dn | t_refq < 0
  echo ERROR: the pulse run found no whole pulse at the PFD
  quit 1
end
let up_width = t_up_end - t_up
let dn_width = t_dn_end - t_dn
let refq_delay = t_refq - t_ref
echo "timed pfd_up $&up_width"
echo "timed pfd_dn $&dn_width"
echo "timed refq $&refq_delay"

* Every tap's rising edge is timed from the mean of the up and dn edges, which are within
* a few picoseconds of each other. Each tap's pulse is the first after the one found at the
* tap before, since the line also holds the pulses of earlier periods. The width is also taken
* of the pulse one period earlier, which the swap sent through the other line.
let t_in = (t_up + t_dn)/2
* A ">" in a control line would redirect its output, so the comparison is written "gt".
let earlier = timed gt 1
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
      echo ERROR: the pulse run found no whole pulse on $node
      quit 1
    end
    let delay = t_rise - t_in
    let width = t_fall - t_rise
    let t_next = t_rise
    let width_before = width
    if earlier = 1
      let t_from = t_from - 40n
      let t_rise = -1
      let t_fall = -1
      meas tran t_rise when v($node)=$half rise=1 td=$&t_from
      meas tran t_fall when v($node)=$half fall=1 td=$&t_rise
      if t_rise < 0 | t_fall < t_rise
        echo ERROR: the pulse run found no earlier pulse on $node
        quit 1
      end
      let width_before = t_fall - t_rise
    end
    echo "timed $node $&delay $&width $&width_before"
    let t_from = t_next
  end
end
quit 0
.endc
