* divider chain testbench: div2, counter and cmlbuf at 800 MHz, 1.6 GHz and 300 MHz

.options method=trap
.param fin=800e6 mdiv=16

* ratio bits from mdiv
.param m4={floor(mdiv/16)} m3={floor(mdiv/8)-2*floor(mdiv/16)} m2={floor(mdiv/4)-2*floor(mdiv/8)}
.param m1={floor(mdiv/2)-2*floor(mdiv/4)} m0={mdiv-2*floor(mdiv/2)}

* supplies
vdd vdd 0 {vdd}
vdd_div vdd_div 0 {vdd}
vdd_cml vdd_cml 0 {vdd}

* input clock with real edges
vin clk_src 0 pulse(0 {vdd} 1n 50p 50p {0.5/fin-50p} {1/fin})
xp1 clk_mid clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 clk_mid clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 clk clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 clk clk_mid 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ratio inputs
vm0 m0 0 {m0*vdd}
vm1 m1 0 {m1*vdd}
vm2 m2 0 {m2*vdd}
vm3 m3 0 {m3*vdd}
vm4 m4 0 {m4*vdd}

* blocks under test
xdiv2 clk q vdd_div 0 div2
xcounter q m0 m1 m2 m3 m4 div vdd_div 0 counter
xcmlbuf clk outp outn ibc vdd_cml 0 cmlbuf

* loads and bias
cpfd div 0 5f
cout_p outp 0 200f
cout_n outn 0 200f
ibc vdd_cml ibc 50u

.control
set num_threads=1
let supply = @vdd[dc]
let ratio_m = 16*@vm4[dc]/supply + 8*@vm3[dc]/supply + 4*@vm2[dc]/supply + 2*@vm1[dc]/supply + @vm0[dc]/supply
let failures = 0

foreach freq 800e6 1.6e9 300e6
  let period = 1/$freq
  let high = period/2 - 50p
  alter @vin[pulse] = [ 0 $&supply 1n 50p 50p $&high $&period ]
  let stop = (40 + 10*ratio_m)*period
  let step = period/50
  tran $&step $&stop

* A failed measure keeps its earlier value, so every result starts from -1 and is checked.
  let t3 = -1
  let t4 = -1
  let t5 = -1
  meas tran t3 when v(div)='vdd/2' rise=3
  meas tran t4 when v(div)='vdd/2' rise=4
  meas tran t5 when v(div)='vdd/2' rise=5
  if t3 < 0 or t4 < 0 or t5 < 0
    echo "error: div has fewer than five rising edges at $freq Hz"
    let failures = failures + 1
    continue
  end
  let ratio_a = (t4 - t3)/period
  let ratio_b = (t5 - t4)/period
  if abs(ratio_a - ratio_b) > 0.05
    echo "error: div period is not steady at $freq Hz ($&ratio_a then $&ratio_b input cycles)"
    let failures = failures + 1
    continue
  end

  if $freq = 800e6
    echo "ratio = $&ratio_a"
    let swing = -1
    let i_div = 1
    let i_cml = 1
    let out_diff = v(outp) - v(outn)
    meas tran swing pp out_diff from=$&t3 to=$&t5
    meas tran i_div avg i(vdd_div) from=$&t3 to=$&t4
    meas tran i_cml avg i(vdd_cml) from=$&t3 to=$&t4
    if swing < 0 or i_div > 0 or i_cml > 0
      echo "error: swing or supply current not measured"
      let failures = failures + 1
    else
      let swing_mvpp = swing*1e3
      let power_div_mw = -i_div*supply*1e3
      let power_cml_mw = -i_cml*supply*1e3
      echo "swing_mvpp = $&swing_mvpp"
      echo "power_div_mw = $&power_div_mw"
      echo "power_cml_mw = $&power_cml_mw"
    end
  end
  if $freq = 1.6e9
    echo "ratio_fast = $&ratio_a"
  end
  if $freq = 300e6
    echo "ratio_slow = $&ratio_a"
  end
end

if failures > 0
  quit 1
end
.endc
