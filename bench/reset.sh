# Icarus reset test of pll_logic, sourced by bench/run

bench_reset() {
  local sources=("$root"/rtl/lfsr15.sv "$root"/rtl/modulator.sv "$root"/rtl/regs.sv \
    "$root"/rtl/band_search.sv "$root"/rtl/slot_trim.sv "$root"/rtl/lock_detect.sv \
    "$root"/rtl/sequencer.sv "$root"/rtl/pll_logic.sv "$root"/tb/tb_reset.sv)
  if ! iverilog -g2012 -Wall -s tb_reset -o reset.vvp "${sources[@]}" > reset_build.log 2>&1; then
    echo "bench/run: iverilog failed on the reset test; see $dir/reset_build.log" >&2
    tail -20 reset_build.log >&2
    exit 1
  fi
  if ! vvp -n reset.vvp > reset.log 2>&1; then
    echo "bench/run: the reset test did not finish; see $dir/reset.log" >&2
    tail -20 reset.log >&2
    exit 1
  fi
  forward reset unknown_outputs
}
