* slotline PFD run: up and dn at the PFD output for the second edges of ref and div

* With mismatch the PFD can power up with up or dn already high, so the first pulse may have no
* rising edge. The first pair of edges resets it, and the second pair is timed.
.control
set num_threads=1
tran $&t_step $&t_stop 0 $&t_step
let half = v(vdd)[0]/2
set half = "$&half"

let t_ref = -1
let t_up = -1
let t_up_end = -1
let t_dn = -1
let t_dn_end = -1
meas tran t_ref when v(ref)=$half rise=2
let t_from = t_ref - 2n
meas tran t_up when v(up)=$half rise=1 td=$&t_from
meas tran t_up_end when v(up)=$half fall=1 td=$&t_up
meas tran t_dn when v(dn)=$half rise=1 td=$&t_from
meas tran t_dn_end when v(dn)=$half fall=1 td=$&t_dn
if t_ref < 0 | t_up < 0 | t_up_end < t_up | t_dn < 0 | t_dn_end < t_dn
  echo ERROR: the PFD run found no whole pulse at the PFD
  quit 1
end
let up_width = t_up_end - t_up
let dn_width = t_dn_end - t_dn
echo "timed pfd_up $&up_width"
echo "timed pfd_dn $&dn_width"
quit 0
.endc
