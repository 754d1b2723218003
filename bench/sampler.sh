# sampler bench and the sampler part of the model's parameters, sourced by bench/run

# Tap source of the sampler deck, one trial a skew, from the tap well after the clock edge to well
# before, in steps of STEP_PS within SPAN_PS of the edge
# usage: sampler_trials STEP_PS SPAN_PS
sampler_trials() {
  awk -v vdd="$vdd" -v fine="$1" -v span="$2" 'BEGIN {
    n = 0
    split("-400 -200 -120", early, " ")
    for (i = 1; i <= 3; i++) skew[++n] = early[i]
    for (s = -span; s <= span; s += fine) skew[++n] = s
    split("120 200 400", late, " ")
    for (i = 1; i <= 3; i++) skew[++n] = late[i]

    # The ramp stands in for the starved stage ahead of the tap buffer. The clock ramp starts
    # lead_ps ahead of its edge too, so the skew of a trial is near the one asked for.
    lead_ps = 340
    printf ".param lead=%dp\n", lead_ps
    printf "vs5 s5 0 pwl(0 %s", vdd
    for (k = 1; k <= n; k++) {
      fall = 10000 * k - lead_ps - skew[k]
      printf "\n+ %.4fn %s %.4fn 0 %.4fn 0 %.4fn %s", fall / 1000, vdd, (fall + 500) / 1000, \
        (10000 * k + 2000) / 1000, (10000 * k + 2500) / 1000, vdd
    }
    printf ")\n.control\nlet trials = %d\nlet t_stop = %.4fn\n", n, 10 * n + 5
    printf "let fine_first = 3\nlet fine_last = %d\n.endc\n", n - 4
  }'
}

# usage: sampler_run STEP_PS SPAN_PS
sampler_run() {
  sampler_trials "$1" "$2" > sampler_trials.spice
  deck sampler "$dir/sampler_trials.spice" "$root/bench/sampler.cir"
  simulate sampler
}

bench_sampler() {
  sampler_run 2 80
  forward sampler offset_ps window_ps
}

# The model needs the offset and window to well within a trim step at tap 8 (some 300 ps), so
# 8 ps steps serve here. A trial's skew lands up to about 40 ps off the one asked for (ss), so the
# fine trials keep the bench's 80 ps either side of the edge.
params_sampler() {
  sampler_run 8 80
  local offset window
  offset=$(forward sampler offset_ps | awk '{print $3 * 1e-12}')
  window=$(forward sampler window_ps | awk '{print $3 * 1e-12}')
  param sampler_offset "$offset"
  param sampler_window "$window"
}
