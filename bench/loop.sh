# loop bench, sourced by bench/run

# d_source vectors for the logic: reset, then a burst of clock edges at 4 to 16 ns that writes
# ratio, band and trims and sets the force bits, then control with enable, which is taken on the
# first reference edge. The sequencer leaves IDLE on the second, so the pump stays off through
# the long pulse that the PFD holds from the divider's edges before the first reference edge.
loop_preset() {
  awk -v band="$1" -v trim_a="$2" -v trim_b="$3" '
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
      row(15, 0, 1, 1, 1, control)
      row(16, 1, 1, 1, 1, control)
      row(17, 0, 1, 1, 1, control + 1)
    }'
}

# CPU and wall minutes of one run, from ngspice's own account and the bench's clock
loop_timed() {
  local name=$1 start=$SECONDS
  simulate "$name"
  local cpu
  cpu=$(awk '$1 == "Total" && $2 == "analysis" && $3 == "time" {print $6}' "$name.log" | tail -1)
  [ -n "$cpu" ] || { echo "bench/run: $name.log holds no analysis time" >&2; exit 1; }
  awk -v name="$name" -v cpu="$cpu" -v wall=$((SECONDS - start)) \
    'BEGIN {printf "%s_cpu_min = %.3g\n%s_wall_min = %.3g\n", name, cpu / 60, name, wall / 60}' > "$name.minutes"
}

bench_loop() {
  # Band and trims of each corner, as band search and trim leave them: the ring bench's band for
  # 800 MHz and the slot-line bench's codes for 5.00 ns cells
  case ${SIGNOFF_CORNER:?} in
    tt)           band=14; trim_a=29; trim_b=29 ;;
    ss_125C_1v71) band=15; trim_a=56; trim_b=56 ;;
    ff_n40C_1v89) band=12; trim_a=13; trim_b=13 ;;
    *) echo "bench/run: no preset codes for corner $SIGNOFF_CORNER" >&2; exit 2 ;;
  esac
  [ -f "$root/build/rtl/cosim_logic.vvp" ] || { echo "bench/run: build/rtl/cosim_logic.vvp is missing; run make first" >&2; exit 2; }
  ln -sf "$root/build/rtl/cosim_logic.vvp" cosim_logic.vvp
  # ivlng hangs on an output vector of more than 32 bits, so the image is checked before any run
  grep -aq '/INPUT 19 "d_in"' cosim_logic.vvp && grep -aq '/OUTPUT 32 "d_out"' cosim_logic.vvp ||
    { echo "bench/run: cosim_logic.vvp lacks the 19-bit d_in and 32-bit d_out that bench/logic.cir wires" >&2; exit 1; }
  loop_preset "$band" "$trim_a" "$trim_b" > preset.vec
  echo ".param band_code=$band" > codes.spice

  # Every block part of the model at this corner, one after another beside the runs below: the
  # filter and pump give the count run's charge, and all of them the model's step for the comparison
  (
    start=$SECONDS
    model_parameters
    echo "params_wall_min = $(awk -v s=$((SECONDS - start)) 'BEGIN {printf "%.3g", s / 60}')" > params.minutes
  ) > params.out 2>&1 &
  params_job=$!

  # The whole loop on transistors runs about 3 s a nanosecond, so a settled response would take
  # hours. Two runs stand in: a settling run with a phase model of the oscillator and dividers
  # fitted here, and ten periods on transistors alone started near lock.
  deck vcofit "$root/bench/vcofit.cir" "$dir/codes.spice"
  loop_timed vcofit
  "$measure" tune --vdd "$vdd" --steps 0.9,0.95,1.0,1.05,1.1,1.15,1.2,1.25,1.3 --step-ns 50 --window-ns 30 \
    --clk 'v(clk)' --vctl 'v(vctl)' --fnom 800e6 --node vco_phase --control vctl --spice vco_fit.spice vcofit.dat \
    > tune.txt
  cat tune.txt
  vnom=$(awk '$1 == "tune_vnom_v" {print $3}' tune.txt)
  [ -n "$vnom" ] || { echo "bench/run: measure tune gave no tune_vnom_v" >&2; exit 1; }

  deck settle "$root/analog/pll.spice" "$root/bench/stimulus.cir" "$root/bench/logic.cir" "$root/bench/settle.cir"
  echo ".param vpre=$vnom" > preset.spice
  loop_timed settle &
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

  # The tail is fitted from 1.6 us, after the lock detector has turned PPM and PR on, because
  # the switch moves the pump's offsets and so the static error.
  "$measure" loop --vdd "$vdd" --fref 25e6 --n 32 --periods 40 --tail-from-us 1.6 \
    --ref 'v(ref)' --div 'v(div)' --clk 'v(div)' --clk-ratio 32 --supply 'i(vvdd)' --vctl 'v(vctl)' \
    --fa-up 'v(xcore.xcp.fa_up)' --fb-up 'v(xcore.xcp.fb_up)' \
    --fa-dn 'v(xcore.xcp.fa_dn)' --fb-dn 'v(xcore.xcp.fb_dn)' --swap 'v(swap)' \
    --trace loop_trace.csv settle.dat > settle.txt
  "$measure" count --vdd "$vdd" --fref 25e6 --n 32 --periods 10 --ref 'v(ref)' --div 'v(div)' --clk 'v(clk)' \
    --supply 'i(vvdd)' --vctl 'v(vctl)' --vz 'v(xpll.xcore.xlpf.vz)' --cz "$cz" --cp "$cp" --icp "$icp" \
    --start-ns 0.5 --trace count_trace.csv count.dat > count.txt

  # The model from the same band, trims and step, each oscillator at its own 800 MHz point, up to
  # the period where PPM turns on
  read -r t_first step_ns < <(awk -F, 'NR == 2 {print $1, $2}' loop_trace.csv)
  [ -n "$step_ns" ] || { echo "bench/run: loop_trace.csv holds no first period" >&2; exit 1; }
  model_run step step --params "$params" --band "$band" --trim-a "$trim_a" --trim-b "$trim_b" --vctl lock \
    --step-ns "$step_ns" --periods 100 --stop-at-ppm 1 --trace model_step.csv
  "$measure" agree --transistor loop_trace.csv --model model_step.csv --step-ns "$step_ns" --from-us "$t_first" \
    --fref 25e6

  reversals settle.log phase.log count.log
  cat vcofit.minutes params.minutes settle.minutes phase.minutes count.minutes

  # settling-run figures, the core's power renamed so that only the whole macro's is power_mw
  sed -e 's/^locked = /settle_locked = /' -e 's/^power_mw = /settle_core_power_mw = /' settle.txt
  cat count.txt
  echo "icp_ua = $(awk -v i="$icp" 'BEGIN {print i * 1e6}')"
  settle_locked=$(awk '$1 == "locked" {print $3}' settle.txt)
  count_ok=$(awk '$1 == "count_ok" {print $3}' count.txt)
  correction_ok=$(awk '$1 == "correction_ok" {print $3}' count.txt)
  if [ "$settle_locked" = 1 ] && [ "$count_ok" = 1 ] && [ "$correction_ok" = 1 ]; then
    echo "locked = 1"
  else
    echo "locked = 0"
  fi
}
