# divider bench and the divider part of the model's parameters, sourced by bench/run

divider_run() {
  deck divider "$root/bench/divider.cir"
  simulate divider
}

bench_divider() {
  divider_run
  forward divider swing_mvpp buffer_power_mw div_delay_ns
}

params_divider() {
  divider_run
  local delay
  delay=$(forward divider div_delay_ns | awk '{print $3 * 1e-9}')
  param div_delay "$delay"
}
