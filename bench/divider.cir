* divider: div2, counter and cmlbuf behind the oscillator's output stage, at 300 and 800 MHz

* KLU runs these decks about a third faster than the default solver, with the same edge times.
.options method=trap klu
.param fin=800e6 mdiv=16

* ratio bits from mdiv
.param m4={floor(mdiv/16)} m3={floor(mdiv/8)-2*floor(mdiv/16)} m2={floor(mdiv/4)-2*floor(mdiv/8)}
.param m1={floor(mdiv/2)-2*floor(mdiv/4)} m0={mdiv-2*floor(mdiv/2)}

* supplies
vdd vdd 0 {vdd}
vdd_div vdd_div 0 {vdd}
vdd_cml vdd_cml 0 {vdd}

* clock through inverters sized as the oscillator's restorer and output buffer
vin clk_src 0 pulse(0 {vdd} 1n 150p 150p {0.5/fin-150p} {1/fin})
xp1 clk_ro clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 clk_ro clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 clk_rb clk_ro vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 clk_rb clk_ro 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 clk clk_rb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn3 clk clk_rb 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw1 clk 0 10f
cw2 q 0 5f

* ratio inputs through the logic's source resistance
rm0 m0_src m0 1k
rm1 m1_src m1 1k
rm2 m2_src m2 1k
rm3 m3_src m3 1k
rm4 m4_src m4 1k
vm0 m0_src 0 {m0*vdd}
vm1 m1_src 0 {m1*vdd}
vm2 m2_src 0 {m2*vdd}
vm3 m3_src 0 {m3*vdd}
vm4 m4_src 0 {m4*vdd}

* bias block, with the pump's and slot lines' inputs on its other outputs
xbias ibp ibs ibc vdd 0 bias
xibp_load ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15 mult=15
xibs_load ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40

* blocks under test
xdiv2 clk q vdd_div 0 div2
xcounter q m0 m1 m2 m3 m4 div vdd_div 0 counter
xcmlbuf clk outp outn ibc vdd_cml 0 cmlbuf

* loads: the PFD's div input and the output pins
xpfd_load1 div vdd div_b1 vdd 0 pfd_nand2
xpfd_load2 div vdd div_b2 vdd 0 pfd_nand2
cw3 div 0 10f
cout_p outp 0 200f
cout_n outn 0 200f

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply/2
set half = "$&half"
let ratio_m = 16*@vm4[dc]/supply + 8*@vm3[dc]/supply + 4*@vm2[dc]/supply + 2*@vm1[dc]/supply + @vm0[dc]/supply
let failures = 0
let slow_delay = -1

* The slow run comes first: its period is longer than the divider's delay, so the clock
* edge that makes a div edge is the last one before it. The 800 MHz run takes the edge
* nearest that delay. The first div edge comes within one div period of the start, so the
* slow run stops after its second edge and the fast run after its third.
foreach freq 300e6 800e6
  let period = 1/$freq
  let high = period/2 - 150p
  alter @vin[pulse] = [ 0 $&supply 1n 150p 150p $&high $&period ]
  let edges = 2
  if $freq = 800e6
    let edges = 3
  end
  let stop = (4 + 2*ratio_m*edges)*period
  let step = period/50
  tran $&step $&stop

  let t1 = -1
  let t2 = -1
  let t3 = -1
  meas tran t1 when v(div)=$half rise=1
  meas tran t2 when v(div)=$half rise=2
  if edges > 2
    meas tran t3 when v(div)=$half rise=3
  end
  if t1 < 0 or t2 < 0 or (edges > 2 and t3 < 0)
    echo "error: div has fewer than $&edges rising edges at $freq Hz"
    let failures = failures + 1
    continue
  end
  let ratio_a = (t2 - t1)/period
  if edges > 2
    let ratio_b = (t3 - t2)/period
    if abs(ratio_a - ratio_b) > 0.05
      echo "error: div period is not steady at $freq Hz ($&ratio_a then $&ratio_b input cycles)"
      let failures = failures + 1
      continue
    end
  end

  * last clock edge before div's second edge
  let t_clk = -1
  let t_from = t2 - period
  meas tran t_clk when v(clk)=$half rise=1 td=$&t_from
  if t_clk < 0
    echo "error: no clock edge before div at $freq Hz"
    let failures = failures + 1
    continue
  end
  if t_clk > t2
    let t_clk = t_clk - period
  end
  let delay = t2 - t_clk
  if slow_delay < 0
    let slow_delay = delay
  end
  let delay = delay + period*floor((slow_delay - delay)/period + 0.5)

  if $freq = 300e6
    echo "ratio_slow = $&ratio_a"
    let div_delay_slow_ns = delay*1e9
    echo "div_delay_slow_ns = $&div_delay_slow_ns"
  end
  if $freq = 800e6
    echo "ratio = $&ratio_a"
    let div_delay_ns = delay*1e9
    echo "div_delay_ns = $&div_delay_ns"
    let swing = -1
    let i_div = 1
    let i_cml = 1
    let out_diff = v(outp) - v(outn)
    meas tran swing pp out_diff from=$&t2 to=$&t3
    meas tran i_div avg i(vdd_div) from=$&t2 to=$&t3
    meas tran i_cml avg i(vdd_cml) from=$&t2 to=$&t3
    if swing < 0 or i_div > 0 or i_cml > 0
      echo "error: swing or supply current not measured"
      let failures = failures + 1
    else
      let swing_mvpp = swing*1e3
      let divider_power_mw = -i_div*supply*1e3
      let buffer_power_mw = -i_cml*supply*1e3
      echo "swing_mvpp = $&swing_mvpp"
      echo "divider_power_mw = $&divider_power_mw"
      echo "buffer_power_mw = $&buffer_power_mw"
    end
  end
end

if failures > 0
  quit 1
end
quit 0
.endc
