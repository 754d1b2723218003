# logic bench, sourced by bench/run

bench_logic() {
  local binary=$root/build/model/logicbench
  [ -x "$binary" ] || { echo "bench/run: $binary is missing; run make first" >&2; exit 2; }
  if ! "$binary" "$root/tests/cases/model_tt.params" > logicbench.log 2>&1; then
    echo "bench/run: logicbench stopped; see $dir/logicbench.log" >&2
    tail -20 logicbench.log >&2
    exit 1
  fi
  grep '^FAIL ' logicbench.log || true
  forward logicbench checks failures
}
