# loop bench, sourced by bench/run

# d_source vectors for the logic: reset, then a burst of clock edges at 4 to 18 ns that writes
# ratio, band, trims and lock count and sets the force bits, then control with enable, which is
# taken on the first reference edge. The sequencer leaves IDLE on the second, so the pump stays off
# through the long pulse that the PFD holds from the divider's edges before the first reference edge.
loop_preset() {
  awk -v band="$1" -v trim_a="$2" -v trim_b="$3" -v lock_count="$4" '
    function bits(value, count,   text, i) {
      text = ""
      for (i = count - 1; i >= 0; i--) text = text " " int(value / 2 ^ i) % 2 "s"
      return text
    }
    function row(t, clock, reset, we, addr, data) {
      printf "%.1fe-9 %ds %ds %ds%s%s\n", t, clock, reset, we, bits(addr, 4), bits(data, 8)
    }
    BEGIN {
      control = 2 + 4 + 8 + 16
      row(0, 0, 1, 0, 0, 0)
      row(1, 0, 0, 0, 0, 0)
      row(3, 0, 1, 0, 0, 0)
      row(4, 1, 1, 0, 0, 0)
      row(5, 0, 1, 0, 0, 0)
      row(6, 1, 1, 0, 0, 0)
      row(7, 0, 1, 1, 0, 32)
      row(8, 1, 1, 1, 0, 32)
      row(9, 0, 1, 1, 2, band)
      row(10, 1, 1, 1, 2, band)
      row(11, 0, 1, 1, 3, trim_a)
      row(12, 1, 1, 1, 3, trim_a)
      row(13, 0, 1, 1, 4, trim_b)
      row(14, 1, 1, 1, 4, trim_b)
      row(15, 0, 1, 1, 10, lock_count)
      row(16, 1, 1, 1, 10, lock_count)
      row(17, 0, 1, 1, 1, control)
      row(18, 1, 1, 1, 1, control)
      row(19, 0, 1, 1, 1, control + 1)
    }'
}

# CPU and wall minutes of one run: the process's user and system time, which simulate() leaves in
# NAME.cpu, and the bench's clock. ngspice's own "Total analysis time" follows elapsed time on this
# build, so under load it is no CPU figure.
loop_timed() {
  local name=$1 start=$SECONDS
  simulate "$name"
  local cpu
  cpu=$(cpu_seconds "$name.cpu") || { echo "bench/run: $name.cpu holds no single CPU time" >&2; exit 1; }
  awk -v name="$name" -v cpu="$cpu" -v wall=$((SECONDS - start)) \
    'BEGIN {printf "%s_cpu_min = %.3g\n%s_wall_min = %.3g\n", name, cpu / 60, name, wall / 60}' > "$name.minutes"
}

# Integration settings of the settling run. Something in the slot lines, PFD or pump switches in most
# nanoseconds, so the solver's own error control at xtrtol = 1 sets most steps, and the largest step
# caps them between edges. A larger xtrtol moved the acquisition by up to 30 ps, and a 100 ps cap
# drifted 13 ps (ss) and 44 ps (ff) from the same run at a quarter of its steps. At ff the edges are
# fast enough that reltol = 1e-3 leaves up to 21 ps in the first large firings and a scatter of
# 15 ps from period to period once PPM runs, so that corner takes reltol = 3e-4, which holds both
# within 3 ps of a 12.5 ps step. `make settle-check` holds these settings against a quarter of both
# steps at the same reltol.
settle_xtrtol=1
settle_step_ps=25
settle_step_max_ps=50
settle_reltol=1e-3

# The lock detector's count in the settling run, so that PPM and PR turn on early in it, and the
# periods of its hold
settle_lock_count=8
settle_hold=20

# Settling run in a folder of its own with its own preset, step and length. The count run keeps
# the reset count of 32, because a short count would lock and halve the pump's code within its
# twelve periods.
loop_settle() {
  local folder=$1 xtrtol=$2 step_ps=$3 step_max_ps=$4 sim_nice=0
  mkdir -p "$folder"
  (
    cd "$folder"
    dir=$dir/$folder
    ln -sf "$root/build/rtl/cosim_logic.vvp" cosim_logic.vvp
    ln -sf ../vco_fit.spice vco_fit.spice
    loop_preset "$band" "$trim_a" "$trim_b" "$settle_lock_count" > preset.vec
    printf '.control\nset xtrtol=%s\noption reltol=%s\nlet settle_step = %se-12\nlet settle_step_max = %se-12\nlet settle_stop = %se-6\n.endc\n' \
      "$xtrtol" "$settle_reltol" "$step_ps" "$step_max_ps" "$settle_stop_us" > settle_run.spice
    deck settle "$root/analog/pll.spice" "$root/bench/stimulus.cir" "$root/bench/logic.cir" "$dir/settle_run.spice" \
      "$root/bench/settle.cir"
    loop_timed settle
  )
}

# Closed-loop figures of a settling run in FOLDER. The switch moves the pump's offsets and so the
# static error. Its fast transient peaks about four periods later and lasts some six more, and a fit
# across it takes it for a slow tail, so the tail is fitted from ten periods after the switch.
loop_settle_figures() {
  local folder=$1
  switch_s=$(awk -v half="$(awk -v v="$vdd" 'BEGIN {print v / 2}')" '
    NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(ppm)") column = i; next }
    column && $column > half { print $1; exit }' "$folder/settle.dat")
  [ -n "$switch_s" ] || { echo "bench/run: PPM never turned on in $folder/settle.dat" >&2; exit 1; }
  "$measure" loop --vdd "$vdd" --fref 25e6 --n 32 --periods "$settle_hold" \
    --tail-from-us "$(awk -v t="$switch_s" 'BEGIN {print (t + 10 * 40e-9) * 1e6}')" \
    --ref 'v(ref)' --div 'v(div)' --clk 'v(div)' --clk-ratio 32 --supply 'i(vvdd)' --vctl 'v(vctl)' \
    --fa-up 'v(xcore.xcp.fa_up)' --fb-up 'v(xcore.xcp.fb_up)' \
    --fa-dn 'v(xcore.xcp.fa_dn)' --fb-dn 'v(xcore.xcp.fb_dn)' --swap 'v(swap)' \
    --trace "$folder/loop_trace.csv" "$folder/settle.dat" > "$folder/settle.txt"
  # the period in which PPM turned on, counted from the first reference edge
  awk -F, -v t="$switch_s" 'NR > 1 && $1 * 1e-6 < t {edges++}
    END {printf "switch_period = %d\nswitch_us = %.4g\n", edges - 1, t * 1e6}' "$folder/loop_trace.csv" >> "$folder/settle.txt"
}

# Oscillator fit of this corner, which leaves vco_fit.spice and vnom
loop_fit() {
  local sim_nice=0
  deck vcofit "$root/bench/vcofit.cir" "$dir/codes.spice"
  loop_timed vcofit
  "$measure" tune --vdd "$vdd" --steps 0.9,0.95,1.0,1.05,1.1,1.15,1.2,1.25,1.3 --step-ns 50 --window-ns 30 \
    --clk 'v(clk)' --vctl 'v(vctl)' --fnom 800e6 --node vco_phase --control vctl --spice vco_fit.spice vcofit.dat \
    > tune.txt
  cat tune.txt
  vnom=$(awk '$1 == "tune_vnom_v" {print $3}' tune.txt)
  [ -n "$vnom" ] || { echo "bench/run: measure tune gave no tune_vnom_v" >&2; exit 1; }
}

# The settling run beside the same run at a quarter of its steps and xtrtol = 1. Both must agree
# within 5 ps in the hold's mean and within 10 ps in every period's error.
loop_settle_check() {
  loop_fit
  loop_settle settle "$settle_xtrtol" "$settle_step_ps" "$settle_step_max_ps" &
  local settle_job=$!
  loop_settle fine 1 "$(awk -v s="$settle_step_ps" 'BEGIN {print s / 4}')" \
    "$(awk -v s="$settle_step_max_ps" 'BEGIN {print s / 4}')"
  wait $settle_job || exit 1
  loop_settle_figures settle
  loop_settle_figures fine
  cat settle/settle.minutes
  sed 's/^settle_/fine_/' fine/settle.minutes
  paste -d, settle/loop_trace.csv fine/loop_trace.csv | awk -F, '
    NR == 1 { next }
    {
      if ($1 - $4 > 1e-4 || $4 - $1 > 1e-4) { print "bench/run: the two runs reference edges differ at " $1 " us" > "/dev/stderr"; exit 1 }
      d = ($2 - $5) * 1e3; if (d < 0) d = -d
      if (d > worst) { worst = d; at = $1 }
      rows++
    }
    END {
      if (rows == 0) { print "bench/run: the settling runs left no periods to compare" > "/dev/stderr"; exit 1 }
      printf "settle_check_periods = %d\nsettle_check_period_max_ps = %.4g\nsettle_check_period_at_us = %.4g\n", rows, worst, at
    }' > check.txt
  awk '$1 == "hold_mean_ps" {print $3}' settle/settle.txt fine/settle.txt | awk '
    NR == 1 { a = $1 } NR == 2 { b = $1 }
    END { if (NR != 2) exit 1; d = a - b; if (d < 0) d = -d; printf "settle_check_hold_mean_ps = %.4g\n", d }' >> check.txt ||
    { echo "bench/run: a settling run printed no hold_mean_ps" >&2; exit 1; }
  grep -E '^(hold_mean_ps|tail_ps|switch_period) ' settle/settle.txt | sed 's/^/settle_/'
  grep -E '^(hold_mean_ps|tail_ps|switch_period) ' fine/settle.txt | sed 's/^/fine_/'
  cat check.txt
  awk '$1 == "settle_check_period_max_ps" {p = $3} $1 == "settle_check_hold_mean_ps" {h = $3}
    END {print "settle_converged = " (p < 10 && h < 5 ? 1 : 0)}' check.txt
}

bench_loop() {
  # Band and trims of each corner, as band search and trim leave them: the ring bench's band for
  # 800 MHz and the slot-line bench's codes for 5.00 ns cells. The settling run's length follows
  # the corner's fitted tail after the switch, so that less than 10 ps of it is left when the hold
  # starts.
  case ${SIGNOFF_CORNER:?} in
    tt)           band=14; trim_a=29; trim_b=29; settle_stop_us=2.6 ;;
    ss_125C_1v71) band=15; trim_a=56; trim_b=56; settle_stop_us=2.9 ;;
    ff_n40C_1v89) band=12; trim_a=13; trim_b=13; settle_stop_us=2.5; settle_reltol=3e-4; settle_step_max_ps=200 ;;
    *) echo "bench/run: no preset codes for corner $SIGNOFF_CORNER" >&2; exit 2 ;;
  esac
  [ -f "$root/build/rtl/cosim_logic.vvp" ] || { echo "bench/run: build/rtl/cosim_logic.vvp is missing; run make first" >&2; exit 2; }
  ln -sf "$root/build/rtl/cosim_logic.vvp" cosim_logic.vvp
  # ivlng hangs on an output vector of more than 32 bits, so the image is checked before any run
  grep -aq '/INPUT 19 "d_in"' cosim_logic.vvp && grep -aq '/OUTPUT 32 "d_out"' cosim_logic.vvp ||
    { echo "bench/run: cosim_logic.vvp lacks the 19-bit d_in and 32-bit d_out that bench/logic.cir wires" >&2; exit 1; }
  loop_preset "$band" "$trim_a" "$trim_b" 32 > preset.vec
  echo ".param band_code=$band" > codes.spice

  if [ -n "${LOOP_SETTLE_CHECK:-}" ]; then
    loop_settle_check
    return
  fi

  # The block parts that the model's step and the count run's charge check read, one after another
  # beside the runs below. The step mode has no calibration, so the sampler part is left out, and
  # the pump part sweeps the codes in use and fires N and N/2 alone, which is all that it reads.
  (
    start=$SECONDS
    pump_static_codes=$pump_codes_in_use pump_fired_codes=$pump_codes_cold model_parameters ring pump lines pfd divider lpf
    echo "params_wall_min = $(awk -v s=$((SECONDS - start)) 'BEGIN {printf "%.3g", s / 60}')" > params.minutes
  ) > params.out 2>&1 &
  params_job=$!

  # The whole loop on transistors runs about 3 s a nanosecond, so a settled response would take
  # hours. Two runs stand in: a settling run with a phase model of the oscillator and dividers
  # fitted here, and ten periods on transistors alone started near lock.
  loop_fit
  echo ".param vpre=$vnom" > preset.spice
  loop_settle settle "$settle_xtrtol" "$settle_step_ps" "$settle_step_max_ps" &
  settle_job=$!

  # d_cosim runs its Icarus image once, so the divider phase comes from a run of its own. Both
  # decks are the same up to the first reference edge.
  deck phase "$root/analog/pll.spice" "$root/bench/stimulus.cir" "$root/bench/logic.cir" "$root/bench/count.cir" \
    "$dir/preset.spice" "$root/bench/count_phase.cir"
  loop_timed phase
  t_div=$(awk '$1 == "t_div" && $2 == "=" {print $3}' phase.log | tail -1)
  [ -n "$t_div" ] || { echo "bench/run: the phase run printed no t_div" >&2; exit 1; }
  # The reference source starts 0.75 ns ahead of the divider edge, because its 200 ps ramp and
  # the two inverters of its driver take about 0.25 ns (0.23 ns at tt, 0.26 ns at ss) to reach the
  # PFD. measure count checks the 0.5 ns at the PFD within 0.1 ns. The logic releases off on the
  # second reference edge and the pump takes it at the next falling refq, so two periods pass
  # before the ten that are counted.
  awk -v t="$t_div" 'BEGIN {
    first = t - 0.75e-9
    printf ".param tref_first=%.12g\n.control\nlet t_stop = %.12g\n.endc\n", first, first + 12.5 * 40e-9 + 2e-9
  }' > times.spice
  deck count "$root/analog/pll.spice" "$root/bench/stimulus.cir" "$root/bench/logic.cir" "$root/bench/count.cir" \
    "$dir/preset.spice" "$dir/times.spice" "$root/bench/count_run.cir"
  loop_timed count
  wait $settle_job || exit 1
  wait $params_job || { cat params.out >&2; exit 1; }

  read -r cz cp < <(awk '$1 == "filter_cz" {cz = $2} $1 == "filter_cp" {cp = $2} END {print cz, cp}' "$params")
  [ -n "$cz" ] && [ -n "$cp" ] || { echo "bench/run: params_lpf gave no filter_cz or filter_cp" >&2; exit 1; }

  # pump current at code N = 32, from the point nearest the lock voltage
  icp=$(awk -v v="$vnom" '$1 == "pump_i" && $2 == 32 {
      d = $3 - v; if (d < 0) d = -d
      if (best == "" || d < best) {best = d; i = ($4 + $5) / 2}
    } END {if (i != "") print i}' "$params")
  [ -n "$icp" ] || { echo "bench/run: params_pump gave no pump_i at code 32" >&2; exit 1; }

  loop_settle_figures settle
  ln -sf settle/loop_trace.csv loop_trace.csv
  "$measure" count --vdd "$vdd" --fref 25e6 --n 32 --periods 10 --ref 'v(ref)' --div 'v(div)' --clk 'v(clk)' \
    --supply 'i(vvdd)' --vctl 'v(vctl)' --vz 'v(xpll.xcore.xlpf.vz)' --cz "$cz" --cp "$cp" --icp "$icp" \
    --start-ns 0.5 --trace count_trace.csv count.dat > count.txt

  # The model from the same band, trims and step, each oscillator at its own 800 MHz point, up to
  # the period where PPM turns on
  read -r t_first step_ns < <(awk -F, 'NR == 2 {print $1, $2}' loop_trace.csv)
  [ -n "$step_ns" ] || { echo "bench/run: loop_trace.csv holds no first period" >&2; exit 1; }
  model_run step step --params "$params" --band "$band" --trim-a "$trim_a" --trim-b "$trim_b" --vctl lock \
    --step-ns "$step_ns" --periods 100 --stop-at-ppm 1 --lock-count "$settle_lock_count" --trace model_step.csv
  "$measure" agree --transistor loop_trace.csv --model model_step.csv --step-ns "$step_ns" --from-us "$t_first" \
    --fref 25e6

  reversals settle/settle.log phase.log count.log
  cat vcofit.minutes params.minutes settle/settle.minutes phase.minutes count.minutes
  cpu_figures

  # settling-run figures, the core's power renamed so that only the whole macro's is power_mw
  sed -e 's/^locked = /settle_locked = /' -e 's/^power_mw = /settle_core_power_mw = /' settle/settle.txt
  cat count.txt
  echo "icp_ua = $(awk -v i="$icp" 'BEGIN {print i * 1e6}')"
  settle_locked=$(awk '$1 == "locked" {print $3}' settle/settle.txt)
  count_ok=$(awk '$1 == "count_ok" {print $3}' count.txt)
  correction_ok=$(awk '$1 == "correction_ok" {print $3}' count.txt)
  if [ "$settle_locked" = 1 ] && [ "$count_ok" = 1 ] && [ "$correction_ok" = 1 ]; then
    echo "locked = 1"
  else
    echo "locked = 0"
  fi
}
