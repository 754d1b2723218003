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
      : > "$params"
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

# Runs one mode of the model and passes on its figures
model_run() {
  local name=$1; shift
  if ! "$root/build/model/pllmodel" "$@" > "$name.txt" 2> "$name.err"; then
    echo "bench/run: pllmodel $1 failed; see $dir/$name.err" >&2
    cat "$name.err" >&2
    exit 1
  fi
  cat "$name.txt"
}

bench_model() {
  # The model bench has few runs, and the planted faults rerun it alone, so its parts and the lines
  # part's three codes take a core each.
  part_jobs=1 lines_jobs=3 model_parameters
  model_run gain gain --params "$params"
  model_run cold cold --params "$params" --ratio 32
}
