# model bench, sourced by bench/run

# Parameter file of this corner, from the block parts' own runs here. The parts run side by side,
# or one after another with "serial" where the caller runs long simulations of its own beside them.
model_parameters() {
  local mode=${1:-parallel}
  [ -x "$root/build/model/pllmodel" ] || { echo "bench/run: build/model/pllmodel is missing; run make first" >&2; exit 2; }
  local part
  for part in ring pump lines pfd sampler divider lpf; do
    declare -F "params_$part" > /dev/null ||
      { echo "bench/run: params_$part is not defined yet, so the model has no $part parameters" >&2; exit 1; }
  done
  : > "$params"
  param corner "${SIGNOFF_CORNER:?}"
  param vdd "$vdd"
  param temp "${SIGNOFF_TEMP:?}"

  # The parts run as jobs, each into a file of its own, and join in a fixed order. Under signoff every
  # core already has a run of its own, so the benches run them one after another, and seven at once
  # only slowed the other runs down.
  local workers=() failed=0 index=0
  for part in ring pump lines pfd sampler divider lpf; do
    (
      params=$dir/model.params.$part
      : > "$params"
      "params_$part"
    ) > "params_$part.out" 2>&1 &
    workers+=($!)
    if [ "$mode" = serial ]; then wait $! || true; fi
  done
  for part in ring pump lines pfd sampler divider lpf; do
    if ! wait "${workers[$index]}"; then
      failed=1
      cat "params_$part.out" >&2
    fi
    index=$((index + 1))
  done
  [ $failed = 0 ] || exit 1
  for part in ring pump lines pfd sampler divider lpf; do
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
  model_parameters serial
  model_run gain gain --params "$params"
  model_run cold cold --params "$params" --ratio 32
}
