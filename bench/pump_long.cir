* Pump bench measurement of the long run: static currents, one firing of up and of down, hold path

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

* static currents
let worst = -1
let worst_code = 0
let worst_vctl = 0
let lock_current = vector(4) - 1
let up = vector(5)
let dn = vector(5)
let k = 0
foreach code $codes
  let j = 0
  while j < 5
    let up_at_now = up_at[5 * k + j]
    let dn_at_now = dn_at[5 * k + j]
    let i_up = -1
    let i_dn = 1
    meas tran i_up find current at=$&up_at_now
    meas tran i_dn find current at=$&dn_at_now
    let up[j] = i_up
    let dn[j] = -i_dn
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
  if $code = 8 or $code = 16 or $code = 24 or $code = 32
    let lock_current[$code / 8 - 1] = (up[3] + dn[3]) / 2
  end
  let k = k + 1
end

* one firing of each at codes 8, 16, 24 and 32
let q_up = vector(4)
let q_dn = vector(4)
let m = 0
while m < 4
  let up_from = fire_at[m] - 2n
  let up_to = fire_at[m] + 30n
  let dn_from = fire_at[m] + 58n
  let dn_to = fire_at[m] + 98n
  let charge_up = -1
  let charge_dn = 1
  meas tran charge_up integ current from=$&up_from to=$&up_to
  meas tran charge_dn integ current from=$&dn_from to=$&dn_to
  if charge_up <= 0 or charge_dn >= 0
    let fire_code = 8 * (m + 1)
    echo "ERROR pump: a firing at code $&fire_code was not found"
    set bad = 1
  end
  let q_up[m] = charge_up
  let q_dn[m] = -charge_dn
  let m = m + 1
end

* tap and steering widths of the up firing at code 16
let up_from = fire_at[1] - 2n
let tap_width = -1
let on_width = -1
meas tran tap_width trig v(a0) val=$half rise=1 from=$&up_from targ v(a0) val=$half fall=1 from=$&up_from
meas tran on_width trig v(xcp.up_on) val=$half rise=1 from=$&up_from targ v(xcp.up_on) val=$half fall=1 from=$&up_from
if tap_width <= 0 or on_width <= 0 or tap_width > 20n
  echo "ERROR pump: the tap or steering pulse at code 16 was not found"
  set bad = 1
end

* Charge of every code from the measured ones: a fixed part and one part for each leg. The three
* lower legs are not fired alone, and each takes its binary share of the 8 LSB leg.
let up_fixed = q_up[0] + q_up[1] - q_up[2]
let dn_fixed = q_dn[0] + q_dn[1] - q_dn[2]
let up_leg = vector(6)
let dn_leg = vector(6)
let up_leg[3] = q_up[0] - up_fixed
let up_leg[4] = q_up[1] - up_fixed
let up_leg[5] = q_up[3] - up_fixed
let dn_leg[3] = q_dn[0] - dn_fixed
let dn_leg[4] = q_dn[1] - dn_fixed
let dn_leg[5] = q_dn[3] - dn_fixed
let bit = 0
while bit < 3
  let up_leg[bit] = up_leg[3] / 2 ^ (3 - bit)
  let dn_leg[bit] = dn_leg[3] / 2 ^ (3 - bit)
  let bit = bit + 1
end
foreach code 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let q_up_code = up_fixed
  let q_dn_code = dn_fixed
  let bit = 0
  while bit < 6
    if floor($code / 2 ^ bit) - 2 * floor($code / 2 ^ (bit + 1)) = 1
      let q_up_code = q_up_code + up_leg[bit]
      let q_dn_code = q_dn_code + dn_leg[bit]
    end
    let bit = bit + 1
  end
  echo "pump_q $code $&q_up_code $&q_dn_code"
end

* static phase offset of the charge difference, at the fired codes whose currents were measured
let offset_worst = -1
let m = 0
while m < 4
  if lock_current[m] > 0
    let offset = abs(q_up[m] - q_dn[m]) / lock_current[m]
    if offset > offset_worst
      let offset_worst = offset
    end
  end
  let m = m + 1
end

* hold path around vhold, both currents steered to the dummy
let low_at = hold_at[0]
let high_at = hold_at[1]
let held_low = -1
let held_high = 1
meas tran held_low find current at=$&low_at
meas tran held_high find current at=$&high_at
if held_low <= held_high
  echo "ERROR pump: the hold path does not drive vctl"
  set bad = 1
end
let hold_r_ohm = 0.04 / (held_low - held_high)

let t_x = tap_width - on_width
let t_x_ns = t_x * 1e9
let tap_width_ns = tap_width * 1e9
let charge_up_fc = q_up[1] * 1e15
let charge_dn_fc = q_dn[1] * 1e15
let charge_diff_fc = (q_up[1] - q_dn[1]) * 1e15
echo "t_x $&t_x"
echo "charge_up_fc = $&charge_up_fc"
echo "charge_dn_fc = $&charge_dn_fc"
echo "charge_diff_fc = $&charge_diff_fc"
echo "t_x_ns = $&t_x_ns"
echo "tap_width_ns = $&tap_width_ns"
echo "hold_r_ohm = $&hold_r_ohm"
if worst >= 0
  echo "mismatch_pct = $&worst"
  echo "mismatch_code = $&worst_code"
  echo "mismatch_vctl = $&worst_vctl"
end
if offset_worst >= 0
  let charge_offset_ps = offset_worst * 1e12
  echo "charge_offset_ps = $&charge_offset_ps"
end
if $bad = 1
  echo "ERROR pump: bench failed"
  quit 1
end
quit 0
.endc
