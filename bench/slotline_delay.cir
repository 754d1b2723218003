* slotline delay run: the reference edge through both lines in trim mode

.control
set num_threads=1
tran $&t_step $&t_stop 0 $&t_step
let half = v(vdd)[0]/2
set half = "$&half"
set edge = "$&timed"

let t_ref = -1
meas tran t_ref when v(ref)=$half rise=$edge
if t_ref < 0
  echo ERROR: the delay run found no reference edge
  quit 1
end

* The taps come from the codes file. Each tap's edge is the first after the one found at the
* tap before, since the line also holds the edges of earlier periods. Taps 8 are read inside
* the slots.
foreach line a b
  let t_from = t_ref
  foreach tap $tap_list
    set node = "$line$tap"
    if $tap = 8
      set node = "xslots.$line$tap"
    end
    let t_tap = -1
    meas tran t_tap when v($node)=$half rise=1 td=$&t_from
    if t_tap < 0
      echo ERROR: the delay run found no rising edge on $node
      quit 1
    end
    let delay = t_tap - t_ref
    echo "timed $node $&delay"
    let t_$line$tap = t_tap
    let t_from = t_tap
  end
end

* tap8, tap3 and the sampler's clock tap0, where they show line B, and refq
if ports = 1
  let t_tap8 = -1
  let t_tap3 = -1
  let t_tap0 = -1
  let t_refq = -1
  meas tran t_tap8 when v(tap8)=$half rise=1 td=$&t_b8
  meas tran t_tap3 when v(tap3)=$half rise=1 td=$&t_b3
  meas tran t_tap0 when v(tap0)=$half rise=1 td=$&t_b0
  meas tran t_refq when v(refq)=$half rise=1 td=$&t_ref
  if t_tap8 < 0 | t_tap3 < 0 | t_tap0 < 0 | t_refq < 0
    echo ERROR: the delay run found no rising edge at the sampler or on refq
    quit 1
  end
  let delay = t_tap8 - t_ref
  echo "timed tap8 $&delay"
  let delay = t_tap3 - t_ref
  echo "timed tap3 $&delay"
  let delay = t_tap0 - t_ref
  echo "timed tap0 $&delay"
  let delay = t_refq - t_ref
  echo "timed refq $&delay"
end
quit 0
.endc
