# slotline bench, sourced by bench/run

bench_slotline() {
  deck slotline "$root/bench/slotline.cir"
  simulate slotline
  forward slotline refq_delay_ns cell_delay_a_ns cell_delay_b_ns pfd_pulse_ns
  "$measure" widths --vdd "$vdd" --cell-ns 5 --swap 'v(swap)' \
    --a "$(echo v\(a{0..7}\) | tr ' ' ,)" --b "$(echo v\(b{0..7}\) | tr ' ' ,)" slotline.dat
}
