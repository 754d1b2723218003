* ossa-spread pump bench body (header.spice and cells.spice come first)

* supplies and bias
vdd_src vdd 0 {vdd}
iibp vdd ibp_in 5u
vibp ibp_in ibp 0
vctl_src vctl 0 pwl(0 0.9 1u 0.9)
vhold_src vhold 0 0.9

* line supplies, so the second run can silence line B
vline_a line_a 0 {vdd}
vline_b line_b 0 {vdd}

* reference at t = 5 ns + k x 40 ns, refq 10 ns later
vref_src ref_n 0 pulse({vdd} 0 5n 100p 100p 19.9n 40n)
xref_inv ref ref_n vdd 0 bench_inv
vrefq_src refq_n 0 pulse({vdd} 0 15n 100p 100p 19.9n 40n)
xrefq_inv refq refq_n vdd 0 bench_inv

* slot taps, 3.5 ns pulses 5 ns apart, every reference period
vta0 ta0_n 0 pulse({vdd} 0 5n 100p 100p 3.4n 40n)
xta0 a0 ta0_n line_a 0 bench_inv
vta1 ta1_n 0 pulse({vdd} 0 10n 100p 100p 3.4n 40n)
xta1 a1 ta1_n line_a 0 bench_inv
vta2 ta2_n 0 pulse({vdd} 0 15n 100p 100p 3.4n 40n)
xta2 a2 ta2_n line_a 0 bench_inv
vta3 ta3_n 0 pulse({vdd} 0 20n 100p 100p 3.4n 40n)
xta3 a3 ta3_n line_a 0 bench_inv
vta4 ta4_n 0 pulse({vdd} 0 25n 100p 100p 3.4n 40n)
xta4 a4 ta4_n line_a 0 bench_inv
vta5 ta5_n 0 pulse({vdd} 0 30n 100p 100p 3.4n 40n)
xta5 a5 ta5_n line_a 0 bench_inv
vta6 ta6_n 0 pulse({vdd} 0 35n 100p 100p 3.4n 40n)
xta6 a6 ta6_n line_a 0 bench_inv
vta7 ta7_n 0 pulse({vdd} 0 40n 100p 100p 3.4n 40n)
xta7 a7 ta7_n line_a 0 bench_inv
vtb0 tb0_n 0 pulse({vdd} 0 5n 100p 100p 3.4n 40n)
xtb0 b0 tb0_n line_b 0 bench_inv
vtb1 tb1_n 0 pulse({vdd} 0 10n 100p 100p 3.4n 40n)
xtb1 b1 tb1_n line_b 0 bench_inv
vtb2 tb2_n 0 pulse({vdd} 0 15n 100p 100p 3.4n 40n)
xtb2 b2 tb2_n line_b 0 bench_inv
vtb3 tb3_n 0 pulse({vdd} 0 20n 100p 100p 3.4n 40n)
xtb3 b3 tb3_n line_b 0 bench_inv
vtb4 tb4_n 0 pulse({vdd} 0 25n 100p 100p 3.4n 40n)
xtb4 b4 tb4_n line_b 0 bench_inv
vtb5 tb5_n 0 pulse({vdd} 0 30n 100p 100p 3.4n 40n)
xtb5 b5 tb5_n line_b 0 bench_inv
vtb6 tb6_n 0 pulse({vdd} 0 35n 100p 100p 3.4n 40n)
xtb6 b6 tb6_n line_b 0 bench_inv
vtb7 tb7_n 0 pulse({vdd} 0 40n 100p 100p 3.4n 40n)
xtb7 b7 tb7_n line_b 0 bench_inv

* logic outputs, changed 0.3 ns after each ref edge
vs0 s0 0 pwl(0 0 45.3n 0 45.4n {vdd} 125.3n {vdd} 125.4n 0 245.3n 0 245.4n {vdd})
vs1 s1 0 pwl(0 0 45.3n 0 45.4n {vdd} 85.3n {vdd} 85.4n 0 125.3n 0 125.4n {vdd} 205.3n {vdd} 205.4n 0 245.3n 0 245.4n {vdd} 285.3n {vdd} 285.4n 0)
vswap swap 0 pwl(0 0 45.3n 0 45.4n {vdd} 125.3n {vdd} 125.4n 0 205.3n 0 205.4n {vdd} 285.3n {vdd} 285.4n 0)
vppm ppm 0 {vdd}
vpr pr 0 {vdd}
voff off 0 0
vhold_ctl hold 0 pwl(0 0 1u 0)
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 {vdd}
vcode5 code5 0 0

xcp a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 refq s0 s1 swap ppm pr
+ code0 code1 code2 code3 code4 code5 off ibp vctl vhold hold vdd 0 cp

.subckt bench_inv y a vp vn
xp y a vp vp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vn vn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv

.options method=trap klu

.control
set num_threads=1
set bad = 0

* both lines, as at lock
tran 10p 330n 0 10p
let vsupply = v(vdd)[0]
let vhalf = vsupply / 2
set vsup = "$&vsupply"
set vmid = "$&vhalf"
set wr_singlescale
set wr_vecnames
wrdata pump.dat v(xcp.fa_up) v(xcp.fb_up) v(xcp.sw_up) v(xcp.sw_dn)
let width_fa_up_ns = -1
let width_fb_up_ns = -1
let width_sw_up_ns = -1
let width_sw_dn_ns = -1
let charge_net_sum = -1e30
meas tran width_fa_up_ns trig v(xcp.fa_up) val=$vmid rise=3 targ v(xcp.fa_up) val=$vmid fall=3
meas tran width_fb_up_ns trig v(xcp.fb_up) val=$vmid rise=3 targ v(xcp.fb_up) val=$vmid fall=3
meas tran width_sw_up_ns trig v(xcp.sw_up) val=$vmid rise=5 targ v(xcp.sw_up) val=$vmid fall=5
meas tran width_sw_dn_ns trig v(xcp.sw_dn) val=$vmid rise=5 targ v(xcp.sw_dn) val=$vmid fall=5
meas tran charge_net_sum integ i(vctl_src) from=87n to=327n
if width_fa_up_ns <= 0 or width_fb_up_ns <= 0 or width_sw_up_ns <= 0 or width_sw_dn_ns <= 0 or charge_net_sum < -1e29
  echo "ERROR pump: a firing was not found in the first run"
  set bad = 1
end
let width_fa_up_ns = width_fa_up_ns * 1e9
let width_fb_up_ns = width_fb_up_ns * 1e9
let width_sw_up_ns = width_sw_up_ns * 1e9
let width_sw_dn_ns = width_sw_dn_ns * 1e9
* twelve firings from 87 ns to 327 ns
let charge_net_fc = charge_net_sum / 12 * 1e15
echo "width_fa_up_ns = $&width_fa_up_ns"
echo "width_fb_up_ns = $&width_fb_up_ns"
echo "width_sw_up_ns = $&width_sw_up_ns"
echo "width_sw_dn_ns = $&width_sw_dn_ns"
echo "charge_net_fc = $&charge_net_fc"

* line A alone, so up fires in the swap = 0 periods and dn in the others
alter vline_b dc=0
tran 10p 330n 0 10p
let q2 = 1e30
let q3 = 1e30
let q4 = -1e30
let q5 = -1e30
let q6 = 1e30
let q7 = 1e30
meas tran q2 integ i(vctl_src) from=87n to=127n
meas tran q3 integ i(vctl_src) from=127n to=167n
meas tran q4 integ i(vctl_src) from=167n to=207n
meas tran q5 integ i(vctl_src) from=207n to=247n
meas tran q6 integ i(vctl_src) from=247n to=287n
meas tran q7 integ i(vctl_src) from=287n to=327n
if q4 <= 0 or q5 <= 0 or q2 >= 0 or q3 >= 0 or q6 >= 0 or q7 >= 0
  echo "ERROR pump: up or down charge missing or of the wrong sign"
  set bad = 1
end
* two firings a period
let charge_up_fc = (q4 + q5) / 4 * 1e15
let charge_dn_fc = -(q2 + q3 + q6 + q7) / 8 * 1e15
echo "charge_up_fc = $&charge_up_fc"
echo "charge_dn_fc = $&charge_dn_fc"

* static currents with the switches held on, then the hold path
alter vline_b dc=$vsup
alter vpr dc=0
alter @vs0[pwl] = [ 0 0 2u 0 ]
alter @vs1[pwl] = [ 0 0 2u 0 ]
alter @vswap[pwl] = [ 0 0 2u 0 ]
alter @vta0[pulse] = [ $vsup 0 100n 100p 100p 1100n 4u ]
alter @vtb0[pulse] = [ $vsup 0 1200n 100p 100p 900n 4u ]
alter @vctl_src[pwl] = [ 0 0.5 600n 0.5 601n 0.9 900n 0.9 901n 1.3 1200n 1.3 1201n 0.5 1500n 0.5 1501n 0.9 1800n 0.9 1801n 1.3 2100n 1.3 2101n 0.89 2400n 0.89 2401n 0.91 2700n 0.91 ]
alter @vhold_ctl[pwl] = [ 0 0 2100n 0 2100.1n $vsup 3u $vsup ]
tran 100p 2700n 0 100p
let iu5 = -1e30
let iu9 = -1e30
let iu13 = -1e30
let id5 = 1e30
let id9 = 1e30
let id13 = 1e30
let ih_low = -1e30
let ih_high = 1e30
meas tran iu5 avg i(vctl_src) from=555n to=595n
meas tran iu9 avg i(vctl_src) from=855n to=895n
meas tran iu13 avg i(vctl_src) from=1155n to=1195n
meas tran id5 avg i(vctl_src) from=1455n to=1495n
meas tran id9 avg i(vctl_src) from=1755n to=1795n
meas tran id13 avg i(vctl_src) from=2055n to=2095n
meas tran ih_low avg i(vctl_src) from=2355n to=2395n
meas tran ih_high avg i(vctl_src) from=2655n to=2695n
if iu5 <= 0 or iu9 <= 0 or iu13 <= 0 or id5 >= 0 or id9 >= 0 or id13 >= 0
  echo "ERROR pump: a static current is missing or of the wrong sign"
  set bad = 1
end
if ih_low <= ih_high or ih_low > 1e29 or ih_high < -1e29
  echo "ERROR pump: the hold path does not drive vctl"
  set bad = 1
end
let i_up_ua_0v5 = iu5 * 1e6
let i_up_ua_0v9 = iu9 * 1e6
let i_up_ua_1v3 = iu13 * 1e6
let i_dn_ua_0v5 = -id5 * 1e6
let i_dn_ua_0v9 = -id9 * 1e6
let i_dn_ua_1v3 = -id13 * 1e6
let mismatch_pct_0v5 = 200 * (i_up_ua_0v5 - i_dn_ua_0v5) / (i_up_ua_0v5 + i_dn_ua_0v5)
let mismatch_pct_0v9 = 200 * (i_up_ua_0v9 - i_dn_ua_0v9) / (i_up_ua_0v9 + i_dn_ua_0v9)
let mismatch_pct_1v3 = 200 * (i_up_ua_1v3 - i_dn_ua_1v3) / (i_up_ua_1v3 + i_dn_ua_1v3)
let mismatch_pct = max(abs(mismatch_pct_0v5), max(abs(mismatch_pct_0v9), abs(mismatch_pct_1v3)))
let hold_r_ohm = 0.02 / (ih_low - ih_high)
echo "i_up_ua_0v5 = $&i_up_ua_0v5"
echo "i_dn_ua_0v5 = $&i_dn_ua_0v5"
echo "mismatch_pct_0v5 = $&mismatch_pct_0v5"
echo "i_up_ua_0v9 = $&i_up_ua_0v9"
echo "i_dn_ua_0v9 = $&i_dn_ua_0v9"
echo "mismatch_pct_0v9 = $&mismatch_pct_0v9"
echo "i_up_ua_1v3 = $&i_up_ua_1v3"
echo "i_dn_ua_1v3 = $&i_dn_ua_1v3"
echo "mismatch_pct_1v3 = $&mismatch_pct_1v3"
echo "mismatch_pct = $&mismatch_pct"
echo "hold_r_ohm = $&hold_r_ohm"

if $bad = 1
  echo "ERROR pump: bench failed"
  quit 1
end
quit 0
.endc
