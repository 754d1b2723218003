* slotline delay run: the first reference edge through taps 0 to 4 of both lines in trim mode

* The reference rests high and falls first, so the line holds a falling edge ahead of the timed
* rising edge. The run stops once tap 4 of both lines has gone low and then high again.
* A 1 TOhm shunt on every node lets the operating point converge at ff when the crossbar's swap
* register rests with its input at a rail, where KLU's gmin and source stepping both failed. It
* carries under 2 pA.
.options rshunt=1e12

.control
set num_threads=1
stop when v(a4) lt $&half when v(b4) lt $&half
tran $&t_step $&t_stop 0 $&t_step
delete all
stop when v(a4) gt $&half when v(b4) gt $&half
resume
set half = "$&half"
set edge = "$&timed"

let t_ref = -1
meas tran t_ref when v(ref)=$half rise=$edge
if t_ref < 0
  echo ERROR: the delay run found no reference edge
  quit 1
end

* Each tap's edge is the first after the one found at the tap before.
foreach line a b
  let t_from = t_ref
  foreach tap 0 1 2 3 4
    let t_tap = -1
    meas tran t_tap when v($line$tap)=$half rise=1 td=$&t_from
    if t_tap < 0
      echo ERROR: the delay run found no rising edge on $line$tap
      quit 1
    end
    let delay = t_tap - t_ref
    echo "timed $line$tap $&delay"
    let t_from = t_tap
  end
end
quit 0
.endc
