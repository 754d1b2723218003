# ring bench, sourced by bench/run

bench_ring() {
  deck ring "$root/bench/ring.cir"
  deck top "$root/bench/top.cir"
  simulate ring &
  ring_job=$!
  simulate top &
  top_job=$!
  wait $ring_job || exit 1
  wait $top_job || exit 1
  "$measure" ratio --vdd "$vdd" --clk 'v(clk)' --div 'v(div)' --from-ns 100 top.dat | sed 's/^/top_/'
  forward ring vring_v power_ring_mw
  "$measure" ring --vdd "$vdd" --steps 0.5,0.6,0.7,0.8,0.9,1.0,1.05,1.1,1.15,1.2,1.3 \
    --step-ns 50 --window-ns 30 --vhold 1.1 --clk 'v(clk)' --vctl 'v(vctl)' --curves ring_curves.csv \
    $(for band in $(seq 0 15); do echo "ring_band$band.dat"; done)
}
