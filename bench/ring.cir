* Ring oscillator testbench, every band over a control staircase

* supplies
vdd vdd 0 {vdd}
vvco vddvco 0 {vdd}
vhalf half 0 {vdd/2}

* bias with its pump, slot and PFD loads
xbias ibp ibs ibc ibd vdd 0 bias
xmloadp ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmloads ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmloadd ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control staircase
* The bench writes vstair and the run times into stair.spice. The 1 kOhm stands in for the
* output resistance of the pump's replica buffer.
.include stair.spice
rpump stair vctl 1k

* band code
.param code=0
vband0 bs0 0 {vdd*(code-2*floor(code/2))}
vband1 bs1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband2 bs2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vband3 bs3 0 {vdd*floor(code/8)}
rband0 bs0 band0 1k
rband1 bs1 band1 1k
rband2 bs2 band2 1k
rband3 bs3 band3 1k

* oscillator and its real loads
xvco vctl band0 band1 band2 band3 clk vddvco 0 vco
xdiv clk q vdd 0 div2
xcml clk outp outn ibc vdd 0 cmlbuf
coutp outp 0 200f
coutn outn 0 200f
.ic v(xvco.n1)=0

.options method=trap
.save v(vctl) v(clk) v(half) v(xvco.vring) i(vvco) v(vddvco)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set failed = 0
set bestdf = 1e12
set bestp = none
set vring8 = none

foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $k
  reset

  * The slowest band runs at about a third of the fastest, so its step can be three times longer
  * for the same 50 steps a cycle.
  let tstep = ring_step_top*(1 + (15 - $k)*2/15)
  let tstop = ring_stop
  tran $&tstep $&tstop 0 $&tstep
  wrdata ring_band{$k}.dat v(vctl) v(clk)

  * window at vhold
  * Each measure is preset because a failed meas keeps its old value.
  let tfirst = -1
  let tlast = -1
  let ivco = 1
  let vsupply = -1
  meas tran tfirst when v(clk)=v(half) rise=1 td=$&ring_hold_from
  meas tran tlast when v(clk)=v(half) rise=2 td=$&ring_hold_from
  meas tran ivco avg i(vvco) from=$&ring_hold_from to=$&ring_hold_to
  meas tran vsupply avg v(vddvco) from=$&ring_hold_from to=$&ring_hold_to
  if tfirst < 0 or tlast < 0 or tlast > ring_hold_to or ivco > 0 or vsupply < 0
    echo "error: no clock edges at vhold in band $k"
    set failed = 1
  else
    let freq = 1/(tlast-tfirst)
    let df = abs(freq-800e6)
    let pmw = -ivco*vsupply*1e3
    if df < $bestdf
      set bestdf = "$&df"
      set bestp = "$&pmw"
    end
  end

  if $k = 8
    let vring = -1
    meas tran vring avg v(xvco.vring) from=$&ring_hold_from to=$&ring_hold_to
    if vring > 0
      set vring8 = "$&vring"
    end
  end
end

if $failed = 0
  echo "vring_v = $vring8"
  echo "power_ring_mw = $bestp"
else
  echo "error: ring bench incomplete"
  quit 1
end
.endc
