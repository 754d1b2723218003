# ossa-spread datasheet

ossa-spread multiplies a 25 MHz reference by an even ratio N = 16 to 32 and drives a differential
CML clock of 400 to 800 MHz in 50 MHz steps. The charge pump fires twice a reference period at half
current, 20 ns apart, and both firings move together into one of four slots 5 ns apart chosen by a
15-bit LFSR (4-PPM with 2-PR). Lines A and B swap every period in Manchester-coded pairs, so their
difference averages out. The calibration logic finds the oscillator band, trims the slot lines,
detects lock and turns the modulation on once the loop is locked.

The jitter budget by source (ring from its impulse sensitivity and `.noise`, pump and resistor, slot
lines, regulator, PPM and swap) is not built yet, so no random-jitter figure is given. The transient
runs behind this sheet are noiseless, and no jitter can be read from them.

## Pins

| pin | direction | description |
|---|---|---|
| `ref` | in | 25 MHz reference, 1.8 V CMOS. The loop figures take it from an inverter of W 4/2 um, and a weaker driver raises the static phase error. |
| `rst_n` | in | asynchronous reset of the logic, active low, released on the reference |
| `we`, `addr[3:0]`, `wdata[7:0]` | in | register write port, taken on the rising reference edge |
| `rdata[7:0]` | out | register read-back, combinational from `addr` |
| `locked`, `band_fail`, `trim_fail` | out | status |
| `outp`, `outn` | out | CML clock, each side loaded by up to 200 fF |
| `vctl` | analog | control voltage, the filter node (test access only) |
| `vhold` | in | analog, 1.1 V, the level that `hold` drives vctl to during band search |
| `vdd`, `vss` | supply | 1.8 V +-5 % |

Inside the IP the logic drives the analog macro through `band[3:0]`, `m[4:0]`, `ta[5:0]`, `tb[5:0]`,
`trim_a`, `trim_b`, `s[1:0]`, `swap`, `ppm`, `pr`, `code[5:0]`, `off` and `hold`, and reads `div`,
`wide`, `q8` and `q3`. The logic's outputs change on the rising reference edge, and the pump retimes
them on `refq`, the reference delayed by a quarter period.

## Registers

| addr | name | bits | reset |
|---|---|---|---|
| 0 | ratio | [5:0] N, even, 16 to 32 | 32 |
| 1 | control | [0] enable, [1] ppm_en, [2] pr_en, [3] force_band, [4] force_trim, [7] restart (write 1, reads 0) | 0x06 |
| 2 | band_force | [3:0] band used while force_band is set | 0 |
| 3 | trim_a_force | [5:0] line A trim used while force_trim is set | 32 |
| 4 | trim_b_force | [5:0] line B trim used while force_trim is set | 32 |
| 5 | status | [0] locked, [1] band_fail, [2] trim_fail, [3] ratio_refused, [7:4] state (0 idle, 1 calibrate, 2 acquire, 3 locked, 4 lost) | 0 |
| 6 | band | band in use | 8 |
| 7, 8 | trim_a, trim_b | trims in use | 32 |
| 9 | count | band-search count of the band kept (32 is on target) | 0 |
| 10 | lock_count | [5:0] reference periods without a wide pulse before lock, 8 to 32 | 32 |
| 11 to 15 | unused | writes change nothing, reads give 0 | |

An odd ratio or one outside 16 to 32 is refused: the running ratio stays and ratio_refused is set
until the next accepted ratio. Writing a new ratio while enabled restarts calibration.

A lock count written below 8 is stored as 8 and one above 32 as 32 (all 8 bits of wdata are
compared), and lock_count reads back the value in use. The write is clamped rather than refused,
because a clamped count still gives a working detector and the status register has no bit left for
a flag. A new count takes effect on the next reference edge and starts nothing.

## Start-up

After reset the IP is idle, with the pump off. Setting enable starts calibration. The pump is held
off and `hold` drives vctl to the level on `vhold`, 1.1 V. Band search waits 4 us for vctl to
settle, counts divider edges over 32 reference periods for each band of a binary search and one step
either side, and keeps the band whose count is nearest 32. It raises band_fail only when that count
is 5 or more from 32, so a band more than 12% off. Beside it, the slot trim runs a successive
approximation on each line from the sampler's reading of tap 8 and tap 3 (4 periods a step). The
sampler is clocked by the same line's tap 0 as the next reference edge passes it, so the trim sets 8
cells, without the line's entry, to one period. The trim raises trim_fail when a line ends at a rail
code still pointing past it, or reads too long at tap 3. Then hold is released and the loop acquires
with one full-current firing a period. After lock_count periods in a row without a wide PFD pulse
(32 after reset) the detector reports lock and PPM and PR turn on as ppm_en and pr_en allow. A short
count brings the modulation on sooner (8 gives it 24 periods, 0.96 us, earlier) with less evidence
that the loop has settled. A count lowered while a clean run is already longer reports lock on the
next period without a wide pulse. A wide pulse in 2 periods of 4 drops lock and the modulation; a
loss that lasts 64 periods restarts calibration. After trim_fail the modulation stays off until
restart.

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
| pump LSB | about 1.3 uA, code N with PR off, N/2 with PR on |
| filter | R = 10 kOhm res_high_po, Cz = 80 pF and Cp = 1 pF cap_mim_m3_1 |
| oscillator | three-stage ring, 4-bit bank, currents referred to vctl, lock point 1.0 to 1.2 V |
| slot pitch | 5.00 ns a cell target, 8 cells a line, 6-bit trim |
| PFD lock pulse | 4.15 ns at tt (4.98 at ss, 3.55 at ff), the pump's narrowing T_x of 2.72 ns (3.20, 2.28) plus a firing of 1.43 ns (1.79, 1.28) |

## Performance

Each figure is the worst over the corners that the row runs at (tt; ss at 1.71 V and 125 C; ff at
1.89 V and -40 C; the ring and divider rows also at -40 C and 125 C of each), from the sign-off run
named in the README. Transistor figures are from the schematic, and model figures from the C++ model
fed by the same run's block benches. The pump is drawn but no figure here comes from its extraction
yet. With the extracted pump the loop does not lock, because its pulse path does not fire on the
lock pulse.

| quantity | figure | corner | source |
|---|---|---|---|
| frequency reached by some band | 338.5 MHz or lower to 864 MHz or higher | every corner, -40 C and 125 C | ring bench, schematic |
| K_vco/f at the lock point of the band that band search picks | 0.63 to 0.95 per volt | every ratio, corner and temperature end | ring bench, schematic |
| oscillator supply pushing at 800 MHz | 112 to 297 MHz/V | every corner and temperature end | ring bench, schematic |
| phase margin, least over N | 52.2 deg | ff | model |
| unity-gain bandwidth | 0.73 to 1.55 MHz | ss to ff | model |
| cold start to 100 ps at 800 MHz | 14.88 us or less | ss | model |
| reference spur at 800 MHz, PPM and PR on | -64.9 dBc or lower | 15 samples | model |
| spur reduction by PPM and PR | 11.4 dB or more | 15 samples | model |
| static phase error with mismatch, worst over N | 102.9 ps or less | 15 samples | model |
| static phase error, transistor loop at N = 32 | 23.6, 23.7 and 31.0 ps (hold means) (ref and div each from an inverter of W 4/2 um) | tt, ss, ff | loop bench, schematic |
| CML output swing into 2 x 200 fF at 800 MHz | 840 mVpp or more | every corner and temperature end | divider bench, schematic |

Rows still missed, with their reasons, are in `signoff/pending`. The one that a user would notice
first is the pump's offset with mismatch. On nominal devices a lock-like firing, the mean of the two
swap states, leaves -9.1, +22.6 and -27.4 ps of the firing's current (tt, ss, ff, model bench of the
clean-clone CI of 0b2db1f). With mismatch the steering pairs' threshold mismatch leaves charge from
the DAC nodes on vctl, which spreads the offset by about 50 ps one sigma, up to +113.2 ps in the
fifteen samples, and the model settles up to 102.9 ps from zero phase error at its worst ratio
(spur bench of the same run). At the corner crossings the pump meets its rows since its up drivers
became transmission gates (`doc/crossings.md`).

## Area

The drawn pump is 575 x 877 um (0.50 mm²), DRC and LVS clean (`signoff/cp.toml`, a figure that binds
nothing). The other blocks are not drawn yet.

## Power

| block | tt | source |
|---|---|---|
| whole macro at 800 MHz | 5.10 mW | loop bench, count run (acquiring, near lock) |
| oscillator, band nearest 800 MHz at vhold | 2.03 mW (-40 C) to 2.56 mW (125 C) | ring bench |
| CML output buffer at 800 MHz | 1.69 mW (-40 C) to 1.46 mW (125 C) | divider bench |
