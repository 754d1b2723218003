* Loop filter admittance, for the model's R, Cz and Cp at this corner

vvctl vctl 0 dc 1.1 ac 1
vvdd vdd 0 {vdd}
xlpf vctl vdd 0 lpf

.control
set num_threads=1
ac dec 1 1e3 1e8
* the source delivers -i, so y is the filter's admittance
let y = -i(vvctl)
let w = 2*pi*frequency
let n = length(w)
let cp = imag(y[n-1])/w[n-1]
let r = 1/real(y[n-1])
let cz = imag(y[0])/w[0] - cp
if cp <= 0 or r <= 0 or cz <= 0
  echo "error: lpf admittance gives no positive R, Cz and Cp"
  quit 1
end
echo "filter_r = $&r"
echo "filter_cz = $&cz"
echo "filter_cp = $&cp"
quit 0
.endc
