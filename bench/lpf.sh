# Loop filter part of the model's parameters, sourced by bench/run

params_lpf() {
  deck lpf "$root/bench/lpf.cir"
  simulate lpf
  local name value
  for name in filter_r filter_cz filter_cp; do
    value=$(forward lpf "$name" | awk '{print $3}')
    param "$name" "$value"
  done
}
