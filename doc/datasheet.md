# ossa-spread datasheet

ossa-spread multiplies a 25 MHz reference by an even ratio N = 16 to 32 and drives a differential
CML clock of 400 to 800 MHz. The pump fires twice a reference period at half current, both firings
placed together in one of four slots 5 ns apart by a 15-bit LFSR (4-PPM with 2-PR), which spreads
the reference ripple away from the reference harmonics. The figures of this sheet come from the
schematic (ngspice, SKY130, junction areas and `cw*` wire-load estimates); nothing is extracted yet.

## Pins

| pin | direction | description |
|---|---|---|
| `ref` | in | 25 MHz reference, 1.8 V CMOS |
| `outp`, `outn` | out | CML clock, each side loaded by up to 200 fF |
| `clk` | out | ring clock at 1.8 V CMOS, for the dividers |
| `div` | out | divided clock at the PFD |
| `vctl` | analog | control voltage (filter node) |
| `band[3:0]` | in | oscillator band, band 15 fastest |
| `m[4:0]` | in | counter ratio M = N/2, 8 to 16 |
| `ta[5:0]`, `tb[5:0]` | in | trims of slot lines A and B |
| `trim_a`, `trim_b` | in | feed ref into a line for its trim |
| `s[1:0]`, `swap`, `ppm`, `pr`, `code[5:0]` | in | modulator outputs: slot, line swap, enables, pump code |
| `off`, `hold`, `vhold` | in | pump off, hold vctl at vhold |
| `tap8`, `refq`, `wide` | out | line output for the sampler, ref delayed T/4, wide-pulse flag |
| `vdd`, `vss` | supply | 1.8 V +-5 % |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -40 to 125 C |
| reference | 25 MHz |
| output | 400 to 800 MHz in 50 MHz steps |

## Loop

| quantity | value |
|---|---|
| pump LSB | about 1.3 uA, code N (PR off) or N/2 (PR on) |
| filter | R = 10 kOhm res_high_po, Cz = 80 pF and Cp = 1 pF cap_mim_m3_1 |
| lock point | vctl near 1.1 V, ring supply near 1.0 V |
| slot pitch | 5.00 ns a cell after trim, 8 cells a line |
| reset widening | T_x = 2.5 ns in the PFD, removed again in the pump |

## Jitter budget

The jitter budget by source (ring from its impulse sensitivity and `.noise`, pump and resistor,
slot lines, regulator, PPM and swap) is built from the C++ loop model, which is not built yet. No
random-jitter figure is given until then. Note that the transient runs of this sheet are noiseless,
so no jitter can be read from them.
