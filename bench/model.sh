# model bench, sourced by bench/run

# Parameter file of this corner, from the block parts' own runs here: the parts named, or all seven
model_parameters() {
  [ -x "$root/build/model/pllmodel" ] || { echo "bench/run: build/model/pllmodel is missing; run make first" >&2; exit 2; }
  local part parts=("$@")
  [ ${#parts[@]} -gt 0 ] || parts=(ring pump lines pfd sampler divider lpf)
  for part in "${parts[@]}"; do
    declare -F "params_$part" > /dev/null ||
      { echo "bench/run: params_$part is not defined yet, so the model has no $part parameters" >&2; exit 1; }
  done
  : > "$params"
  param corner "${SIGNOFF_CORNER:?}"
  param vdd "$vdd"
  param temp "${SIGNOFF_TEMP:?}"

  # The parts run one after another, each in a shell and a file of its own, because under signoff
  # every core already has a run of its own. Each is a job, so that errexit holds inside it, which a
  # shell tested by if would drop. A failed part is reported after the others have run. With
  # part_jobs set, the parts run side by side instead, except that pfd reads the lines run and
  # waits for it.
  local failed=0
  local -A job status
  for part in "${parts[@]}"; do
    if [ "$part" = pfd ] && [ -n "${job[lines]:-}" ] && [ -z "${status[lines]:-}" ]; then
      wait "${job[lines]}" && status[lines]=0 || status[lines]=$?
    fi
    (
      params=$dir/model.params.$part
      cpu_account=$dir/cpu.part.$part
      : > "$params"
      : > "$cpu_account"
      "params_$part"
    ) > "params_$part.out" 2>&1 &
    job[$part]=$!
    if [ -z "${part_jobs:-}" ]; then
      wait "${job[$part]}" && status[$part]=0 || status[$part]=$?
    fi
  done
  for part in "${parts[@]}"; do
    if [ -z "${status[$part]:-}" ]; then
      wait "${job[$part]}" && status[$part]=0 || status[$part]=$?
    fi
    if [ "${status[$part]}" != 0 ]; then
      failed=1
      cat "params_$part.out" >&2
    fi
  done
  [ $failed = 0 ] || exit 1
  for part in "${parts[@]}"; do
    cat "model.params.$part" >> "$params"
  done
}

# The PFD's lock pulse and the firing that reaches the pump, the lock pulse less the pump's
# narrowing, both from this run's parts
firing_width() {
  awk '
    function number(text) { return text ~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/ }
    $1 == "t_rst" { pulse = $2; pulses++ }
    $1 == "t_x" { narrowing = $2; narrowings++ }
    END {
      if (pulses != 1 || narrowings != 1 || !number(pulse) || !number(narrowing) || pulse <= 0 || narrowing <= 0) {
        print "bench/run: the parameters hold no single positive t_rst and t_x" > "/dev/stderr"
        exit 1
      }
      printf "pfd_pulse_width_ns = %.4g\nfiring_width_ns = %.4g\n", pulse * 1e9, (pulse - narrowing) * 1e9
    }' "$params"
}

# Runs one mode of the model and passes on its figures
model_run() {
  local name=$1 status=0 TIMEFORMAT='%3U %3S'; shift
  { time "$root/build/model/pllmodel" "$@" > "$name.txt" 2> "$name.err"; } 2> "$name.cpu" || status=$?
  account "pllmodel_$name" "$name.cpu"
  if [ $status != 0 ]; then
    echo "bench/run: pllmodel $1 failed; see $dir/$name.err" >&2
    cat "$name.err" >&2
    exit 1
  fi
  cat "$name.txt"
}

# CPU minutes of each block part, of the parts together and of the whole bench, from the accounts
# that simulate and model_run keep
cpu_figures() {
  local account parts=()
  for account in cpu.part.*; do
    [ -e "$account" ] || continue
    parts+=("$account")
    awk -v part="${account#cpu.part.}" '{ sum += $2 } END { printf "%s_cpu_min = %.3g\n", part, sum / 60 }' "$account"
  done
  [ ${#parts[@]} = 0 ] || awk '{ sum += $2 } END { printf "parts_cpu_min = %.3g\n", sum / 60 }' "${parts[@]}"
  awk '{ sum += $2 } END { printf "cpu_min = %.3g\n", sum / 60 }' "${parts[@]}" "$cpu_account"
}

bench_model() {
  # The model bench has few runs, and the planted faults rerun it alone, so its parts and the lines
  # part's three codes take a core each.
  part_jobs=1 lines_jobs=3 pump_static_codes=$pump_codes_in_use pump_fired_codes=$pump_codes_cold model_parameters
  firing_width
  model_run gain gain --params "$params"
  model_run cold cold --params "$params" --ratio 32
  cpu_figures
}
