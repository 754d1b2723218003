# ring bench and the ring part of the model's parameters, sourced by bench/run

ring_vhold=1.1

# Control staircase for ring.cir: the steps in volts, the dwell and the measured window in ns
ring_staircase() {
  local steps=$1 dwell=$2 window=$3 step

  # time step of band 15, 50 steps a cycle at the fastest that the corner reaches (vctl 1.3 V)
  case ${SIGNOFF_CORNER:?} in
    ss*) step=20 ;;
    ff*) step=15 ;;
    *) step=17 ;;
  esac

  awk -v steps="$steps" -v dwell="$dwell" -v window="$window" -v hold="$ring_vhold" -v step="$step" 'BEGIN {
    count = split(steps, v, ",")
    line = "vstair stair 0 pwl(0 " v[1]
    for (i = 1; i <= count; i++) {
      if (i > 1) line = line sprintf(" %.6gn %s", (i - 1) * dwell + 0.5, v[i])
      line = line sprintf(" %.6gn %s", i * dwell, v[i])
      if (v[i] + 0 == hold + 0) at = i
    }
    if (!at) { print "bench/run: the ring staircase has no step at vhold" > "/dev/stderr"; exit 1 }
    print line ")"
    printf ".csparam ring_step_top=%se-12 ring_stop=%.6ge-9\n", step, count * dwell
    printf ".csparam ring_hold_from=%.6ge-9 ring_hold_to=%.6ge-9\n", at * dwell - window, at * dwell
  }' > stair.spice
}

# Dwell and window in ns for a staircase from 0.9 V (or 0.7 V): the window holds two periods of
# band 0 at the first step at the corner's slowest temperature, and 6 ns are left to settle.
# The staircase from 0.7 V runs at the corner's own temperature only, with 10% to spare on the
# window. Its step into 0.9 V is twice the others, and the ring's control mirror settles with a
# time constant of 3.5 to 4.5 ns, so 6 to 8 ns are left to settle. A corner with high capacitors
# takes the ss windows, because they slow band 0 at any process.
ring_dwell() {
  local timing=${SIGNOFF_CORNER:?}
  [ "${SIGNOFF_CAP:-typ}" != high ] || timing=ss
  case $timing:$1 in
    ss*:0.9) echo 21 15 ;;
    ss*:0.7) echo 22 14 ;;
    ff*:0.9) echo 14 8 ;;
    ff*:0.7) echo 15 9 ;;
    *:0.9) echo 17 11 ;;
    *:0.7) echo 19.5 11.5 ;;
    *) echo "bench/run: no ring dwell for a staircase from $1 V" >&2; return 1 ;;
  esac
}

ring_files() {
  for band in $(seq 0 15); do echo "ring_band$band.dat"; done
}

bench_ring() {
  local steps=0.9,1.0,1.05,1.1,1.15,1.2,1.25,1.3 timing dwell window
  timing=$(ring_dwell 0.9)
  read -r dwell window <<< "$timing"

  ring_staircase "$steps" "$dwell" "$window"
  case $SIGNOFF_CORNER in
    ss*) echo ".csparam top_stop=200e-9" ;;
    ff*) echo ".csparam top_stop=130e-9" ;;
    *) echo ".csparam top_stop=160e-9" ;;
  esac > top_time.spice
  deck ring "$root/bench/ring.cir"
  deck top "$root/bench/top.cir"
  simulate ring &
  ring_job=$!
  simulate top &
  top_job=$!
  wait $ring_job || exit 1
  wait $top_job || exit 1

  "$measure" ratio --vdd "$vdd" --clk 'v(clk)' --div 'v(div)' --from-ns 30 top.dat | sed 's/^/top_/'
  forward ring vring_v power_ring_mw
  "$measure" ring --vdd "$vdd" --steps "$steps" --step-ns "$dwell" --window-ns "$window" --vhold "$ring_vhold" \
    --clk 'v(clk)' --vctl 'v(vctl)' --curves ring_curves.csv $(ring_files) > ring.txt
  cat ring.txt
  awk -F, -v step="$(sed -n 's/.*ring_step_top=\([0-9.]*\)e-12.*/\1/p' stair.spice)" '
    NR > 1 && $3 > top { top = $3 }
    END {
      if (!(step > 0) || top * step * 1e-6 > 1 / 40) {
        printf "bench/run: band 15 reaches %g MHz, too fast for a %s ps step\n", top, step > "/dev/stderr"
        exit 1
      }
    }' ring_curves.csv

  # supply pushing in the band and at the control voltage that lock at 800 MHz
  local band vlock
  band=$(awk '$1 == "band_n32" {print $3}' ring.txt)
  vlock=$(awk '$1 == "vlock_n32_v" {print $3}' ring.txt)
  [ -n "$band" ] && [ -n "$vlock" ] || { echo "bench/run: measure ring gave no lock point at 800 MHz" >&2; exit 1; }
  echo ".param code=$band vlock=$vlock" > push_point.spice
  deck push "$root/bench/ring_push.cir" "$dir/push_point.spice"
  simulate push
  forward push push_mhz_per_v
}

# Tuning curves of every band for the model, with the ring's real loads. The model reads the
# curves at vhold in band search and from 0.9 to 1.3 V near each ratio's lock point, and needs
# every curve to reach down to 0.7 V for the cold start.
params_ring() {
  local steps=0.7,0.9,1.0,1.1,1.2,1.3 timing dwell window
  timing=$(ring_dwell 0.7)
  read -r dwell window <<< "$timing"

  ring_staircase "$steps" "$dwell" "$window"
  deck ring "$root/bench/ring.cir"
  simulate ring
  "$measure" ring --vdd "$vdd" --steps "$steps" --step-ns "$dwell" --window-ns "$window" --vhold "$ring_vhold" \
    --clk 'v(clk)' --vctl 'v(vctl)' --curves ring_params.csv $(ring_files) > ring_params.txt

  param vhold "$ring_vhold"
  awk -F, 'NR > 1 { printf "ring %d %.4g %.8g\n", $1, $2, $3 * 1e6 }' ring_params.csv >> "$params"
  awk '$1 == "ring" { points[$2]++ }
    END {
      for (band = 0; band < 16; band++)
        if (points[band] < 5) {
          printf "bench/run: ring band %d has %d points, fewer than 5\n", band, points[band] > "/dev/stderr"
          short = 1
        }
      exit short
    }' "$params"
}
