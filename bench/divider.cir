* divider: div2, counter and cmlbuf behind the oscillator's output stage, at 800 MHz

* KLU runs these decks about a third faster than the default solver, with the same edge times.
.options method=trap klu
.param fin=800e6 mdiv=16
.csparam period={1/fin}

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

* bias block, with the pump's, slot lines' and PFD's inputs on its other outputs
xbias ibp ibs ibc ibd vdd 0 bias
xibp_load ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15 mult=15
xibs_load ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40
xibd_load ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15 mult=15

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

* The counter reaches its sequence from any power-up state and puts out a div edge within one div
* period, so one div period and a few input cycles are enough. Edges in the first input cycles are
* skipped, because a flop that powers up between its states may resolve at any time.
let skip = 4*period + 1n
let stop = (8 + 2*ratio_m)*period
let step = period/50
tran $&step $&stop

* clk to div, through the q edge that clocks the counter
* Each measure is preset because a failed meas keeps its old value. div2 toggles q on the rising
* edge of clk and the counter steps on the rising edge of q. Each must act within its own input
* period to divide at this rate, so the q edge lies within two input cycles before div and the clk
* edge within one input cycle before that q edge.
let t_div = -1
let t_q = -1
let t_clk = -1
meas tran t_div when v(div)=$half rise=1 td=$&skip
if t_div < 0
  echo "error: div has no rising edge after $&skip s"
  quit 1
end
let from_q = t_div - 2*period
meas tran t_q when v(q)=$half rise=1 td=$&from_q
if t_q < 0 or t_q >= t_div
  echo "error: no rising q edge within two input cycles before div"
  quit 1
end
let from_clk = t_q - period
meas tran t_clk when v(clk)=$half rise=1 td=$&from_clk
if t_clk < 0 or t_clk >= t_q
  echo "error: no rising clk edge within one input cycle before q"
  quit 1
end
let div_delay_ns = (t_div - t_clk)*1e9
echo "div_delay_ns = $&div_delay_ns"

* output buffer over the last div period, a whole number of input cycles
let from_out = stop - 2*ratio_m*period
let swing = -1
let i_cml = 1
let out_diff = v(outp) - v(outn)
meas tran swing pp out_diff from=$&from_out to=$&stop
meas tran i_cml avg i(vdd_cml) from=$&from_out to=$&stop
if swing < 0 or i_cml > 0
  echo "error: output swing or buffer supply current not measured"
  quit 1
end
let swing_mvpp = swing*1e3
let buffer_power_mw = -i_cml*supply*1e3
echo "swing_mvpp = $&swing_mvpp"
echo "buffer_power_mw = $&buffer_power_mw"
quit 0
.endc
