ossa-spread logic in d_cosim: 2 us from reset with PPM and PR on at M = 16

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include logic.cir

vvdd vdd 0 1.8

* reference
* The first rising edge is placed at 10 ns, so no ref edge coincides with the
* release of rst_n at 100 ns.
.subckt demo_inverter a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends demo_inverter

vref_src ref_src 0 pulse(0 1.8 10n 200p 200p 19.8n 40n)
xref1 ref_src ref_b vdd 0 demo_inverter
xref2 ref_b ref vdd 0 demo_inverter

* controls
vrst rst_n 0 pwl(0 0 100n 0 100.2n 1.8)
vppm ppm_en 0 1.8
vpr pr_en 0 1.8
vm0 m0 0 0
vm1 m1 0 0
vm2 m2 0 0
vm3 m3 0 0
vm4 m4 0 1.8

* pump-side loads
cs0 s0 0 10f
cs1 s1 0 10f
cswap swap 0 10f
cppm ppm 0 10f
cpr pr 0 10f
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccode5 code5 0 10f

.options method=trap

.control
set num_threads=1
tran 20p 2u 0 20p

* first period with PPM on starts the first swap pair
let t_first = -1
meas tran t_first when v(ppm)=0.9 rise=1
if t_first lt 100n
  echo "error: ppm never rose after reset"
  quit 1
end
set first = "$&t_first"

* code at the end of the run
let last = length(time) - 1
let code_value = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5
  let code_value = code_value + weight * (v($bit)[last] gt 0.9)
  let weight = weight * 2
end
set code = "$&code_value"

* Outputs are read in the middle of every period, well clear of the edges.
linearize v(s0) v(s1) v(swap)
let dt = time[1] - time[0]
let t_first = $first
let periods = floor((time[length(time) - 1] - t_first - 20n) / 40n) + 1
let seen = vector(4) * 0
let pair_errors = 0
let first_swap = 0
let k = 0
while k lt periods
  let index = floor((t_first + 20n + k * 40n - time[0]) / dt + 0.5)
  let slot = (v(s0)[index] gt 0.9) + 2 * (v(s1)[index] gt 0.9)
  let seen[slot] = 1
  let swap_now = v(swap)[index] gt 0.9
  if k % 2 eq 0
    let first_swap = swap_now
  else
    if swap_now eq first_swap
      let pair_errors = pair_errors + 1
    end
  end
  let k = k + 1
end
let s_values_seen = seen[0] + seen[1] + seen[2] + seen[3]
let swap_pairs_ok = pair_errors eq 0

echo "periods_checked = $&periods"
echo "s_values_seen = $&s_values_seen"
echo "swap_pairs_ok = $&swap_pairs_ok"
echo "code_value = $code"
.endc

.end
