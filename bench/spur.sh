# spur bench, sourced by bench/run

# The pump and lines carry this sample's mismatch, because signoff seeds each sample's runs
bench_spur() {
  model_parameters
  model_run spur spur --params "$params"
}
