# loop bench, sourced by bench/run

bench_loop() {
  # Preset band and trims of each corner, as band search and trim would leave them
  case ${SIGNOFF_CORNER:?} in
    tt)           band=13; trim_a=31; trim_b=31 ;;
    ss_125C_1v71) band=15; trim_a=63; trim_b=63 ;;
    ff_n40C_1v89) band=11; trim_a=27; trim_b=27 ;;
    *) echo "bench/run: no preset codes for corner $SIGNOFF_CORNER" >&2; exit 2 ;;
  esac
  codes=".param band_code=$band trim_a_code=$trim_a trim_b_code=$trim_b"
  [ -f "$root/build/rtl/cosim.vvp" ] || { echo "bench/run: build/rtl/cosim.vvp is missing; run make first" >&2; exit 2; }
  ln -sf "$root/build/rtl/cosim.vvp" cosim.vvp

  # The whole loop on transistors runs about 2 s a nanosecond, so 5 us would take hours.
  # Two runs stand in: a settling run with a phase model of the oscillator and dividers
  # fitted here, and fourteen periods on transistors alone started near lock.
  echo "$codes" > codes.spice
  deck vcofit "$root/bench/vcofit.cir" "$dir/codes.spice"
  simulate vcofit
  "$measure" tune --vdd "$vdd" --steps 0.9,0.95,1.0,1.05,1.1,1.15,1.2,1.25,1.3 --step-ns 50 --window-ns 30 \
    --clk 'v(clk)' --vctl 'v(vctl)' --fnom 800e6 --node vco_phase --control vctl --spice vco_fit.spice vcofit.dat \
    > tune.txt
  cat tune.txt
  vnom=$(awk '$1 == "tune_vnom_v" {print $3}' tune.txt)
  [ -n "$vnom" ] || { echo "bench/run: measure tune gave no tune_vnom_v" >&2; exit 1; }

  deck settle "$root/analog/pll.spice" "$root/bench/stimulus.cir" "$root/bench/logic.cir" "$root/bench/settle.cir" "$dir/codes.spice"
  echo ".param vpre=$vnom" > preset.spice
  simulate settle &
  settle_job=$!

  # d_cosim runs its Icarus image once, so the divider phase comes from a run of its own
  deck phase "$root/analog/pll.spice" "$root/bench/stimulus.cir" "$root/bench/logic.cir" "$root/bench/count.cir" \
    "$dir/codes.spice" "$dir/preset.spice" "$root/bench/count_phase.cir"
  simulate phase
  t_div=$(awk '$1 == "t_div" && $2 == "=" {print $3}' phase.log | tail -1)
  [ -n "$t_div" ] || { echo "bench/run: the phase run printed no t_div" >&2; exit 1; }
  awk -v t="$t_div" 'BEGIN {
    first = t - 0.5e-9
    printf ".param tref_first=%.12g t_pump_on=%.12g\n.control\nlet t_stop = %.12g\n.endc\n", first, first + 32e-9, first + 14 * 40e-9 + 2e-9
  }' > times.spice
  deck count "$root/analog/pll.spice" "$root/bench/stimulus.cir" "$root/bench/logic.cir" "$root/bench/count.cir" \
    "$dir/codes.spice" "$dir/preset.spice" "$dir/times.spice" "$root/bench/count_run.cir"
  simulate count
  wait $settle_job || exit 1

  "$measure" loop --vdd "$vdd" --fref 25e6 --n 32 --periods 40 \
    --ref 'v(ref)' --div 'v(div)' --clk 'v(div)' --clk-ratio 32 --supply 'i(vvdd)' --vctl 'v(vctl)' \
    --fa-up 'v(xcore.xcp.fa_up)' --fb-up 'v(xcore.xcp.fb_up)' \
    --fa-dn 'v(xcore.xcp.fa_dn)' --fb-dn 'v(xcore.xcp.fb_dn)' --swap 'v(swap)' \
    --trace loop_trace.csv settle.dat > settle.txt
  "$measure" count --vdd "$vdd" --fref 25e6 --n 32 --periods 10 \
    --ref 'v(ref)' --div 'v(div)' --clk 'v(clk)' --supply 'i(vvdd)' --vctl 'v(vctl)' count.dat > count.txt

  reversals settle.log phase.log count.log

  # settling-run figures, the core's power renamed so that only the whole macro's is power_mw
  sed -e 's/^locked = /settle_locked = /' -e 's/^power_mw = /settle_core_power_mw = /' settle.txt
  cat count.txt
  settle_locked=$(awk '$1 == "locked" {print $3}' settle.txt)
  count_ok=$(awk '$1 == "count_ok" {print $3}' count.txt)
  correction_ok=$(awk '$1 == "correction_ok" {print $3}' count.txt)
  if [ "$settle_locked" = 1 ] && [ "$count_ok" = 1 ] && [ "$correction_ok" = 1 ]; then
    echo "locked = 1"
  else
    echo "locked = 0"
  fi
}
