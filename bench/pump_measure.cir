* Pump bench measurement: static currents from vctl sweeps, and the register check

* The truncation error stays at its default. Loosened to trtol = 20, a single long step can land
* the code registers in their other state with no edge near.
.control
set num_threads=1
set bad = 0
tran 0.1n $stop 0 $max_step

let supply = v(vdd)[0]
let half = supply / 2
let lsb_nominal = 5e-6 * 4 / 15
set supply = "$&supply"
set half = "$&half"
set lsb = "$&lsb_nominal"
let current = i(vctl_src)

* static currents, each level the mean of the rising and the falling ramp
let worst = -1
let worst_code = 0
let worst_vctl = 0
let up = vector(5)
let dn = vector(5)
let k = 0
foreach code $codes
  let j = 0
  while j < 5
    let at_up_rise = up_rise[5 * k + j]
    let at_up_fall = up_fall[5 * k + j]
    let at_dn_rise = dn_rise[5 * k + j]
    let at_dn_fall = dn_fall[5 * k + j]
    let i_up_rise = -1
    let i_up_fall = -1
    let i_dn_rise = 1
    let i_dn_fall = 1
    meas tran i_up_rise find current at=$&at_up_rise
    meas tran i_up_fall find current at=$&at_up_fall
    meas tran i_dn_rise find current at=$&at_dn_rise
    meas tran i_dn_fall find current at=$&at_dn_fall
    let up[j] = (i_up_rise + i_up_fall) / 2
    let dn[j] = -(i_dn_rise + i_dn_fall) / 2
    let j = j + 1
  end

  * Each code bit must stay on its side of half supply for the whole slot. Switching edges
  * couple a few tens of mV into the register nodes, which do not count.
  let read_from = check_from[k]
  let read_to = check_to[k]
  foreach bit 0 1 2 3 4 5
    let wanted = floor($code / 2 ^ $bit) - 2 * floor($code / 2 ^ ($bit + 1))
    let bit_low = -1
    let bit_high = 2 * $supply
    meas tran bit_low min v(xcp.c$bit) from=$&read_from to=$&read_to
    meas tran bit_high max v(xcp.c$bit) from=$&read_from to=$&read_to
    if (wanted = 1 and bit_low < $half) or (wanted = 0 and bit_high > $half)
      echo "ERROR pump: the registers do not hold code $code (bit $bit)"
      set bad = 1
    end
  end
  if vecmin(up) < 0.25 * $code * $lsb or vecmin(dn) < 0.25 * $code * $lsb
    echo "ERROR pump: a static current at code $code is missing or of the wrong sign"
    set bad = 1
  end

  let j = 0
  while j < 5
    let level = 0.5 + 0.2 * j
    let up_now = up[j]
    let dn_now = dn[j]
    let share = 200 * abs(up_now - dn_now) / (up_now + dn_now)
    echo "pump_i $code $&level $&up_now $&dn_now"
    if share > worst
      let worst = share
      let worst_code = $code
      let worst_vctl = level
    end
    let j = j + 1
  end
  let k = k + 1
end

if worst >= 0
  echo "mismatch_pct = $&worst"
  echo "mismatch_code = $&worst_code"
  echo "mismatch_vctl = $&worst_vctl"
end
if $bad = 1
  echo "ERROR pump: bench failed"
  quit 1
end
quit 0
.endc
