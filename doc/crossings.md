# Corner crossings

The three sign-off corners pair each process extreme with one end of supply, temperature and
passives: ss devices at 1.71 V, 125 C with high resistors and capacitors, and ff devices at 1.89 V,
-40 C with low ones. The specification allows any supply from 1.71 to 1.89 V and any temperature
from -40 to 125 C at either process, and the kit's resistors and capacitors move independently of
the transistors. A block can be at its worst where the paired corners never go. For example, the
pump's up DAC has the least headroom at the lowest supply with the largest current (fast and hot),
and thresholds are highest on slow devices in the cold. We therefore run every block's shortest
bench once at the four crossings below, outside CI, with nominal devices.

| crossing | devices | supply | temperature | resistors and capacitors | how it is run |
|---|---|---|---|---|---|
| ss_n40C_1v71 | ss | 1.71 V | -40 C | high | `signoff sim signoff/pll.toml BENCH --corner ss_125C_1v71 --at temp=-40` |
| ff_125C_1v71 | ff | 1.71 V | 125 C | low | `signoff sim signoff/pll.toml BENCH --corner ff_n40C_1v89 --at vdd=1.71 --at temp=125` |
| ss_rclow_125C_1v71 | ss | 1.71 V | 125 C | low | `signoff sim bench/crossings.toml BENCH --corner ss_rclow_125C_1v71` |
| ff_rchigh_n40C_1v89 | ff | 1.89 V | -40 C | high | `signoff sim bench/crossings.toml BENCH --corner ff_rchigh_n40C_1v89` |

Supply and temperature are moved on an existing corner with `--at`, which keeps that corner's
passives. The passive crossings need corners of their own, so they live in `bench/crossings.toml`.
That file lists the same cells and benches as `signoff/pll.toml` but includes no locked file and
holds no rows, and it sits outside `signoff/`, so CI never runs it. Its figures are judged by hand
below. Note that the ring and divider rows already run at ss, 1.71 V and -40 C in CI, because their
`at` temperatures apply to the ss corner too, so the first crossing only repeats them there.

`make crossings` runs all twenty (`make -j2 crossings` keeps to three cores, because a ring run
simulates two decks side by side) and closes with the figures that the rows read. Each run keeps
its folder and log in `build/crossings/CROSSING/BENCH`.

## Checking that the conditions reach the deck

The `header.spice` of every run shows what signoff gave the deck. At ss_n40C_1v71 it holds the ss
sections, `res_high__cap_high`, `.temp -40.0` and `vdd=1.71`. At ff_125C_1v71 it holds the ff
sections with `res_low__cap_low`, `.temp 125.0` and `vdd=1.71`. The two passive crossings hold
`parameters_fet_ss` with `res_low__cap_low` and `parameters_fet_ff` with `res_high__cap_high`.
The benches also see the moved supply, because signoff sets `SIGNOFF_VDD` from `--at`, so the
sampler deck's tap source swings to 1.71 V at ff_125C_1v71.

To see that the passive corners change real devices, a `res_high_po` of w = 0.35 um and l = 100 um
and a 10 by 10 um `cap_mim_m3_1` were simulated under each run's header (hand deck, model files of
the kit):

| header | resistor | capacitor |
|---|---|---|
| ss_125C_1v71 at 125 C (high) | 117.4 kOhm | 234 fF |
| ss_rclow_125C_1v71 (low) | 87.9 kOhm | 180 fF |
| ff_n40C_1v89 at -40 C (low) | 86.1 kOhm | 180 fF |
| ff_rchigh_n40C_1v89 (high) | 115.0 kOhm | 234 fF |

## Bench changes for the crossings

The slot-line bench presets the lock trims of the three corners (29, 56 and 13, the codes that give
5.00 ns cells). Those presets now hold only at their own corner's process, supply, temperature and
passives. Anywhere else the bench bisects each line's code on the first edge's cell delay. The
first edge runs about 1 % slow, so the search lands about one code fast. The steady cells at the
codes found come out 4.94 to 4.98 ns. At tt's own conditions the search finds code 30, with 4.938 ns
cells, against the preset 29 (slotline bench at a copy of the tt corner under another name, by
hand, commit 07f32fc).

The ring bench sizes its windows to hold two periods of band 0 at each corner. With high
capacitors at ff, band 0 ran too slowly for the ff window (one rising edge in 8 ns), so any corner
with high capacitors now takes the ss windows. The three sign-off corners keep their own.

## Results

Every figure below is from the schematic with nominal devices (no mismatch samples), made by
`make -j2 crossings` on commit 07f32fc. The ring run at ff_rchigh_n40C_1v89 failed there for its
window and was rerun with `make crossing/ff_rchigh_n40C_1v89/ring` on commit 34f3b15. The pump's
figures come from `pump_part`, the pump part of the spur bench, which is the pump's shortest bench
and prints the figures that the pump rows read from the spur bench. Its `firing_width` row also
needs the lines part and was not run.

| block | crossing | figures | rows | result |
|---|---|---|---|---|
| ring | ss_n40C_1v71 | f_low 147.5 MHz, f_high 864.2 MHz, overlap 38.8 %, top ratio 32 to 32, K_vco/f 0.631 to 0.769 per volt | range_low, range_high, band_overlap, divider_top_short, divider_top_long, kvco_lock_low, kvco_lock_high | met |
| ring | ff_125C_1v71 | f_low 329.6 MHz, f_high 1269.0 MHz, overlap 62.9 %, top ratio 32 to 32, K_vco/f 0.716 to 0.757 per volt | as above | met |
| ring | ss_rclow_125C_1v71 | f_low 256.2 MHz, f_high 1026.5 MHz, overlap 60.3 %, top ratio 32 to 32, K_vco/f 0.657 to 0.736 per volt | as above | met |
| ring | ff_rchigh_n40C_1v89 | f_low 204.6 MHz, f_high 1215.7 MHz, overlap 52.7 %, top ratio 32 to 32, K_vco/f 0.915 to 1.058 per volt | as above | met |
| slot lines | ss_n40C_1v71 | trim step 1.91 %, swap width difference 4.26 ps (trims 40 and 40, cells 4.950 ns) | trim_step, swap_width_diff | met |
| slot lines | ff_125C_1v71 | trim step 2.04 %, swap width difference 1.98 ps (trims 32 and 32, cells 4.963 ns) | trim_step, swap_width_diff | met |
| slot lines | ss_rclow_125C_1v71 | trim step 1.71 %, swap width difference 3.84 ps (trims 33 and 33, cells 4.977 ns) | trim_step, swap_width_diff | met |
| slot lines | ff_rchigh_n40C_1v89 | trim step 2.02 %, swap width difference 2.62 ps (trims 32 and 32, cells 4.935 ns) | trim_step, swap_width_diff | met |
| pump | ss_n40C_1v71 | mismatch 0.67 %, offset +12.1 ps (code 32), dummy error 7.45 mV | pump_match, pump_offset, dummy_error | met (rerun, see below) |
| pump | ff_125C_1v71 | mismatch 1.18 %, offset +38.3 ps (code 32), dummy error 7.51 mV | pump_match, pump_offset, dummy_error | met (rerun, see below) |
| pump | ss_rclow_125C_1v71 | mismatch 1.62 %, offset +9.6 ps (code 32), dummy error 8.50 mV | pump_match, pump_offset, dummy_error | met |
| pump | ff_rchigh_n40C_1v89 | mismatch 0.79 %, offset -15.1 ps (code 16), dummy error 6.12 mV | pump_match, pump_offset, dummy_error | met |
| sampler | ss_n40C_1v71 | offset -5.05 ps, window 3.1 ps | sampler_offset, sampler_window | met |
| sampler | ff_125C_1v71 | offset -4.75 ps, window 2.1 ps | sampler_offset, sampler_window | met |
| sampler | ss_rclow_125C_1v71 | offset -5.1 ps, window 2.0 ps | sampler_offset, sampler_window | met |
| sampler | ff_rchigh_n40C_1v89 | offset -3.4 ps, window 2.0 ps | sampler_offset, sampler_window | met |
| dividers, CML buffer | ss_n40C_1v71 | swing 928 mV, buffer power 1.42 mW, div delay 0.771 ns | cml_swing, cml_power | met |
| dividers, CML buffer | ff_125C_1v71 | swing 756 mV, buffer power 1.42 mW, div delay 0.544 ns | cml_swing, cml_power | met |
| dividers, CML buffer | ss_rclow_125C_1v71 | swing 825 mV, buffer power 1.52 mW, div delay 0.774 ns | cml_swing, cml_power | met |
| dividers, CML buffer | ff_rchigh_n40C_1v89 | swing 941 mV, buffer power 1.60 mW, div delay 0.455 ns | cml_swing, cml_power | met |

The rows are those of `signoff/pll.toml` and `signoff/pll.limits.toml` that hold each figure at the
three corners. The dividers' count at the fastest ring is the ring bench's top ratio
(divider_top_short and divider_top_long). The sampler at the first two crossings had given -7.2
and -1.0 ps by hand on an earlier tree, and gives -5.05 and -4.75 ps here.

The pump's rows at the first two crossings were rerun after the two misses below were mended, with
the commands of the table above plus `--schematic --samples 0`, on commit 98f0f2d, where `signoff/pll.toml` named the drawn pump's layout for a while, hence the
flag. The loop configuration is back on the pump's schematic, so `make crossings` runs it as the
table does. The other two pump rows are from before the mends.

One figure outside the rows stands out. The PFD's lock pulse is 5.95 ns at ss_n40C_1v71, against
the 4.98 ns at ss and 125 C that `signoff/pending` gives, so the pump fires some 2.1 ns there. The
lines' width difference of the pump's firings (`line_offset_ps`) was -120.8 ps there and is +8.5 ps
since the mend of the up driver.

## Mended misses

**The up steering switch turned on late at ss and -40 C.** Every lock-like firing at
ss_n40C_1v71 left about 1.4 ns of down current on vctl (-13.8 fC at code 8 to -54.2 fC at code
32). The up switch's gate was pulled to vcp only through the pfet pass of `cp_drive_up`, which has
little overdrive near vcp there, so the gate crept from about 1.1 V to 0.95 V over some 2 ns. Both
drivers now pass their cascode level through full transmission gates with lvt nfet halves, which
gives +12.1 ps. With standard nfet halves the down gate lagged on its way to vcn instead, and the
crossing gave +113 ps.

**The up DAC ran out of headroom at ff, 125 C and 1.71 V.** The up current at code 32 fell from
43.9 uA at vctl 0.5 V to 42.9 uA at 1.3 V while down held 44.0 uA. pdac rose with vctl through the
short steering switch and left the up sources 0.18 V at vctl 1.3 V. A vcp diode of 9 units instead
of 12 lowers pdac by 40 to 50 mV, which gives 1.18 % and an offset of +38.3 ps (+57.9 ps before).

## Band search in co-simulation

`make cosim-band` runs band search, slot trim and lock on the whole transistor loop at tt
(schematic, 800 MHz, N = 32) with `pll_logic` in `d_cosim`, through the `band_search` bench of
`signoff/pll.toml`, which no row reads. The logic first runs with band 13 and trims 29 and 29
forced, one band below the loop bench's band 14, from vctl at vhold. On the fifth reference edge a
control write clears force_band and force_trim and sets restart, so band search and trim run on the
transistor ring and lines, and the loop then acquires with a lock count of 32. The trims are not
kept forced, because trim ends within band search's 100-period wait and costs no run time. The run
is 444 reference periods (17.8 us) at a 25 ps step on one core. It prints the band kept, its count,
the trims, the time from the restart edge to the release of hold and to `locked`, and `locked`, and
it fails when no band is kept or the loop is not locked at the end. The count comes from an Icarus
image of its own (`tb/cosim_band.sv` around `cosim_top`), because the bridge's 32 output bits have
no room for it, and the same image lists every count window's band and count.

A first piece of 32 reference periods (forced acquisition, restart and hold) took 23.8 CPU
minutes, 17.6 CPU minutes a microsecond, with the restart taken at 0.210 us, hold raised at
0.250 us and vctl back at 1.0998 V by 1.35 us (`BAND_SEARCH_PERIODS=28 signoff sim signoff/pll.toml
band_search --corner tt`). The whole run on commit b91352f started on 2026-12-22 at 04:48 UTC and
needs some 5.5 to 6 hours. It was stopped after 2 h 25 min, to leave its core to a CI run, so no
band, final count or time to lock is recorded (listed as `band_search_cosim` in `signoff/pending`).
By then the slot trim had ended on the transistor lines with codes 28 and 28 and no trim_fail
(against the slotline bench's 29 and 29 for 5.00 ns cells at tt), and band search had counted its
first window: band 8, 18 divider edges in 32 reference periods (`logic.txt` and `windows.txt` of the
run). The model of the
test parameters puts lock about 12 us after the restart (band search 9.56 us), within the run.
