* Ring oscillator testbench, every band over the control window

* supplies
vdd vdd 0 {vdd}
vvco vddvco 0 {vdd}
vhalf half 0 {vdd/2}

* bias with its pump and slot loads
xbias ibp ibs ibc vdd 0 bias
xmloadp ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmloads ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control staircase
* The 1 kOhm stands in for the output resistance of the pump's replica buffer.
vstair stair 0 pwl(0 0.5 50n 0.5 51n 0.6 100n 0.6 101n 0.7 150n 0.7 151n 0.8 200n 0.8 201n 0.9
+ 250n 0.9 251n 1.0 300n 1.0 301n 1.05 350n 1.05 351n 1.1 400n 1.1 401n 1.15 450n 1.15
+ 451n 1.2 500n 1.2 501n 1.3 550n 1.3)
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

.options method=trap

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
  tran 10p 550n 0 10p
  wrdata ring_band{$k}.dat v(vctl) v(clk)

  * lock-point window, last 30 ns of the 1.1 V step
  * Each measure is preset to -1 because a failed meas keeps its old value.
  let tfirst = -1
  let tlast = -1
  let ivco = 1
  meas tran tfirst when v(clk)=v(half) rise=1 td=370n
  meas tran tlast when v(clk)=v(half) rise=6 td=370n
  meas tran ivco avg i(vvco) from=370n to=400n
  meas tran vsupply avg v(vddvco) from=370n to=400n
  if tfirst < 0 or tlast < 0 or tlast > 400n
    echo "error: no clock edges at vctl 1.1 V in band $k"
    set failed = 1
  else
    let freq = 5/(tlast-tfirst)
    let df = abs(freq-800e6)
    let pmw = -ivco*vsupply*1e3
    if df < $bestdf
      set bestdf = "$&df"
      set bestp = "$&pmw"
    end
  end

  if $k = 8
    let vring = -1
    meas tran vring avg v(xvco.vring) from=370n to=400n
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
