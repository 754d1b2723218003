* sampler: offset and metastable window against its clock edge, both taps

* The tap sources, the ramp lead, the trial count and the span of fine trials come from
* sampler_trials.spice, written by bench/sampler.sh. Trial k has a clearing edge at 10k - 5 ns,
* which reads a low tap, and the test edge at 10k ns.

vdd vdd 0 {vdd}
vss vss 0 0

* The clock comes as in trim mode: a starved ramp every 5 ns, the tap buffer of tap 0, its select,
* enabled, and the clock driver
vc5 c5 0 pulse({vdd} 0 {5n-lead} 500p 500p 2n 5n)
xtap0 c5 tap0_buf vdd vss slots_tap
xsel0 tap0_buf vdd vss vss tap0_b vdd vss slots_aoi22
xout0 tap0_b clk vdd vss slots_invx4
cw1 clk 0 5f

* taps as the slot line drives them: a starved ramp, the tap buffer, the trim select and its driver
xtap8 s5 tap8_buf vdd vss slots_tap
xsel8 tap8_buf vdd vss vss tap8_b vdd vss slots_aoi22
xout8 tap8_b d8 vdd vss slots_invx4
xtap3 s5 tap3_buf vdd vss slots_tap
xsel3 tap3_buf vdd vss vss tap3_b vdd vss slots_aoi22
xout3 tap3_b d3 vdd vss slots_invx4
cw2 d8 0 5f
cw3 d3 0 5f

xsampler d8 d3 clk q8 q3 vdd vss sampler

* logic inputs
cq8 q8 0 5f
cq3 q3 0 5f

* KLU runs these decks about a third faster than the default solver, with the same edge times.
.options method=trap klu

.control
set num_threads=1
tran 1p $&t_stop 0 20p
let half = v(vdd)[0]/2
let full = v(vdd)[0]
set half = "$&half"

* Each trial is read 1 ns and 4 ns after its test edge. A trial counts only if the
* output has reached a rail by 1 ns and stays there.
let skew8 = vector(trials)
let skew3 = vector(trials)
let read8 = vector(trials)
let read3 = vector(trials)
let k = 0
while k < trials
  let t_clk = -1
  let t_d8 = -1
  let t_d3 = -1
  let edge = 2*k + 2
  let trial = k + 1
  set edge = "$&edge"
  set trial = "$&trial"
  meas tran t_clk when v(clk)=$half rise=$edge
  meas tran t_d8 when v(d8)=$half rise=$trial
  meas tran t_d3 when v(d3)=$half rise=$trial
  if t_clk < 0 | t_d8 < 0 | t_d3 < 0
    echo ERROR: trial $trial of the sampler run found no edge
    quit 1
  end
  let t_early = t_clk + 1n
  let t_late = t_clk + 4n
  let q8_early = -100
  let q8_late = -100
  let q3_early = -100
  let q3_late = -100
  meas tran q8_early find v(q8) at=$&t_early
  meas tran q8_late find v(q8) at=$&t_late
  meas tran q3_early find v(q3) at=$&t_early
  meas tran q3_late find v(q3) at=$&t_late
  if q8_early < -10 | q8_late < -10 | q3_early < -10 | q3_late < -10
    echo ERROR: trial $trial of the sampler run could not read an output
    quit 1
  end
  let skew8[k] = t_clk - t_d8
  let skew3[k] = t_clk - t_d3
  let read8[k] = -1
  let read3[k] = -1
  if q8_early > 0.9*full & q8_late > 0.9*full
    let read8[k] = 1
  end
  if q8_early < 0.1*full & q8_late < 0.1*full
    let read8[k] = 0
  end
  if q3_early > 0.9*full & q3_late > 0.9*full
    let read3[k] = 1
  end
  if q3_early < 0.1*full & q3_late < 0.1*full
    let read3[k] = 0
  end
  let k = k + 1
end

* Trials run from the tap well after the edge to well before it, so they must start with
* clean zeros and end with clean ones. The window is the span between the last zero of
* the first run of zeros and the first one of the last run of ones.
let offset8 = 0
let offset3 = 0
let window8 = 0
let window3 = 0
foreach tap 8 3
  let skew = skew$tap
  let read = read$tap
  let k = 1
  while k < trials
    if skew[k] <= skew[k - 1]
      echo ERROR: the trial skews of tap $tap do not rise
      quit 1
    end
    let k = k + 1
  end
  if read[0] ne 0 | read[trials - 1] ne 1
    echo ERROR: tap $tap does not read 0 at the first trial and 1 at the last
    quit 1
  end
  let low = 0
  while read[low + 1] = 0
    let low = low + 1
  end
  let high = trials - 1
  while read[high - 1] = 1
    let high = high - 1
  end
  if low < fine_first | high > fine_last
    echo ERROR: tap $tap decides outside the fine trials
    quit 1
  end
  let window$tap = (skew[high] - skew[low])*1e12
  let offset$tap = (skew[high] + skew[low])/2*1e12
end

let offset_ps = offset8
if abs(offset3) > abs(offset8)
  let offset_ps = offset3
end
let window_ps = window8
if window3 > window8
  let window_ps = window3
end
print offset8 offset3 window8 window3
print offset_ps window_ps
quit 0
.endc
.end
