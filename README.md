# ossa-spread

ossa-spread is a ring PLL clock generator for a SKY130 1.8 V system on chip. It multiplies a 25 MHz
reference by an even ratio N from 16 to 32, giving 400 to 800 MHz in 50 MHz steps, and suppresses the
reference spur with random pulse position modulation and pulse repetition (4-PPM with 2-PR) on the
charge pump. Every reference period the pump fires twice, 20 ns apart at half current, and both firings
move together into one of four slots 5 ns apart chosen by a 15-bit LFSR (Thambidurai, "On Pulse
Position Modulation and its Application to PLLs for Spur Reduction", sections 2.4.1 to 2.4.3).

```
 ref ─┬─► pfd ─ up, dn ─► slots (swap crossbar, lines A and B, 8 taps each) ─ a[7:0], b[7:0] ─► cp ─► lpf ─ vctl
      │    ▲                      │ tap8, tap3 (clock tap0) ─► sampler ─ q8, q3     ▲ s, swap, ppm, pr, code, off, hold
      │    └── div ◄─ counter (÷M) ◄─ div2 ◄─ clk ◄─ vco (4-bit bank, currents set by vctl)   │
      │                                            └─► cmlbuf ─► outp, outn                  │
      └─► pll_logic (regs, band_search, slot_trim, lock_detect, sequencer, lfsr15, modulator) ┘
          bias: pump, slot and CML reference currents
```

The circuits are hand-written ngspice subcircuits on the SKY130 devices, one block a file in
`analog/`, with `analog/pll.spice` as the top level. The logic is SystemVerilog in `rtl/` with the top
`pll_logic`. It finds the oscillator band, trims the two slot lines, detects lock and then turns PPM
and PR on. The same RTL runs inside the transistor loop through ngspice's `d_cosim` with Icarus, and
Verilated inside the C++ loop model in `model/`, which takes every figure from the block benches of
the same corner. `doc/datasheet.md` gives the pins, registers and start-up, `doc/design_review.rst`
keeps the review findings with the test or run that covers each one, and `doc/failures.md` the
faults met during bring-up.

## Results

Status: 31 of the 40 rows are met and 9 are listed in `signoff/pending`: pump_offset and
static_phase_error (with mismatch), jitter, the five flow rows, and the drawn pump's current_match
in `signoff/cp.toml`, met on the extracted pump but judged with its driving blocks undrawn. With
the extracted pump the loop fails to lock at tt and ss, because the drawn pulse path does not fire
on the lock pulse, so every loop figure below comes from the schematic pump. The flow and
the jitter estimate are not built yet. CI took 47 minutes in the clean-clone run of 1e2c650, with the
same figures as the run of b3ff875 below (`doc/ci_time.md`).

The table gives each row's worst figure over its corners: tt, ss (slow devices, 1.71 V, 125 C) and
ff (fast devices, 1.89 V, -40 C), the ring and divider rows also at -40 C and 125 C, and five mismatch
samples a corner where a row takes samples. Every figure comes from the clean-clone `.ci/run` of
commit b3ff875 (`doc/ci_time.md`). "Listed" rows are in `signoff/pending` with their reasons.

| row | limit | worst figure | where | bench (source) | status |
|---|---|---|---|---|---|
| range_low | at most 400 MHz | 338.5 MHz | ff 125 C | ring (schematic) | met |
| range_high | at least 800 MHz | 864.2 MHz | ss -40 C | ring (schematic) | met |
| band_overlap | at least 10 % | 38.8 % | ss -40 C | ring (schematic) | met |
| divider_top_short, divider_top_long | 32 cycles a div period | 32 | every corner | ring (schematic) | met |
| kvco_lock_low, kvco_lock_high | 0.5 to 1.15 per volt | 0.631 to 0.952 | ss -40 C, tt -40 C | ring (schematic) | met |
| spur | at most -35 dBc | -64.9 dBc | ff sample 5 | spur (model) | met |
| spur_reduction | at least 10 dB | 11.4 dB | ff sample 2 | spur (model) | met |
| static_phase_error | at most 100 ps | 102.9 ps (101.5 at ss sample 5, 80.2 or less at tt and ff) | ss sample 1 | spur (model) | listed |
| pump_match | at most 2 % | 1.43 % | ff sample 5 | spur, pump part (schematic) | met |
| pump_offset | -50 to 50 ps | +113.2 ps (-9.1, +22.6, -27.4 ps on nominal devices in the CI of 0b2db1f) | ss sample 1 | spur, pump part (schematic) | listed |
| dummy_error | at most 20 mV | 13.9 mV | ff sample 1 | spur, pump part (schematic) | met |
| firing_width | at least 0.8 ns | 1.03 ns | ff sample 5 | spur, lines and pump parts (schematic) | met |
| phase_margin | at least 45 deg | 52.2 deg | ff | model (model) | met |
| bandwidth_low | at least 0.4 MHz | 0.734 MHz | ss | model (model) | met |
| bandwidth_high | at most 2 MHz | 1.548 MHz | ff | model (model) | met |
| lock_time | at most 30 us | 14.88 us | ss | model (model) | met |
| hold_settle | at most 20 mV | 4.45 mV | ss | model (model) | met |
| jitter | at most 15 ps | not built | | model | listed |
| lock_typical | 1 | 1 | tt | loop, both runs (schematic) | met on the schematic pump, fails after extraction |
| lock_corners | 1 at every corner | 1 | every corner | loop, both runs (schematic) | met on the schematic pump, fails after extraction |
| phase_error | at most 100 ps | 31.0 ps (23.6 at tt, 23.7 at ss) | ff | loop, settling run (schematic) | met on the schematic pump, fails after extraction |
| settle_tail | at most 10 ps | 5.21 ps (1.86 at tt, 4.85 at ss) | ff | loop, settling run (schematic) | met |
| power | at most 28 mW | 5.10 mW | tt | loop, count run (schematic) | met |
| model_agreement | at most 20 % | 3.21 % (2.87 at tt, 2.78 at ss) | ff | loop, model against settling run | met |
| trim_step | at most 2.5 % | 1.97 % | tt | slotline (schematic) | met |
| swap_width_diff | at most 10 ps | 4.72 ps | tt | slotline (schematic) | met |
| sampler_offset | -20 to 20 ps | -5.1 ps | ss | sampler (schematic) | met |
| sampler_window | at most 20 ps | 2.0 ps | ss | sampler (schematic) | met |
| cml_swing | at least 400 mV | 840 mV | ss 125 C | divider (schematic) | met |
| cml_power | at most 6 mW | 2.06 mW | ff -40 C | divider (schematic) | met |
| logic_bench | 0 failures | 0 | | logic (RTL and model) | met |
| reset_test | 0 unknown outputs | 0 | | reset (RTL in Icarus) | met |
| flow rows | | not built | | flow | listed |
| cp current_match | at most 2 % | 0.97 % (drivers undrawn) | tt sample 2 | pump of `signoff/cp.toml` (extracted) | listed |

## Getting started

The machine needs ngspice 45 with XSPICE `d_cosim` and Icarus' `ivlng`, Icarus Verilog, Verilator,
Yosys, the SKY130 PDK under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off
tool. `make setup` installs the Debian packages that the build uses (g++, make, gnuplot-nox, rsync)
and stops with a clear message if one of the other tools is missing. Both commands below depend on
it, so on a fresh machine they are all that is needed:

```
make lock     # the closed loop on transistors at tt, with doc/lock_transient.png (about 30 minutes)
make test     # unit tests, then signoff run on every configuration in signoff/ (47 minutes on 8 cores in the last clean-clone run)
```

`make unit` runs the measurement-code tests, the model's tests and the logic testbenches alone
(about a minute after the build). `make ring` and `make slotline` run those benches at tt, and
`make plots` redraws the plots from the last runs. `make settle-check CORNER=...` holds the settling
run against the same run at a quarter of its steps (about an hour on two cores). `make cosim-band` restarts the transistor loop at
tt from a forced band one below the right one and lets band search, trim and lock run through
`d_cosim` (about 6 hours on one core). `.ci/run` calls `make setup`, builds
everything and calls `make test`. `doc/ci_time.md` gives each bench's minutes in a whole run.

## How the figures are made

The static phase errors of the loop are the means of the settling runs' last 20 periods. The pump
part fires every code in both swap states, as the loop does, and `offset_ps` is the mean of the
two. On nominal devices it stays within 30 ps at every corner. With mismatch it spreads by about
50 ps one sigma, because the steering pairs' threshold mismatch, times the capacitance of the DAC
nodes that they switch, is left on vctl at every firing (`make pump-attribution`). The model's
static phase error with mismatch follows the offset of the same sample.

The pump is drawn (`layout/cp.tcl`, `doc/layout.md`), 575 x 877 um in outline (0.50 mm², a figure
that binds nothing). `signoff/cp.toml` passes DRC in the kit's KLayout deck and Magic's full rules,
LVS and pex, and its planted label swap is caught by LVS. The loop benches still simulate the
pump's schematic, because the drawn pulse path does not yet fire on the extracted pump. Transistor
figures come from the schematic (transistors with junction areas), and model figures from the C++
model, whose parameters the same run's block benches measured at that corner.

Every block's shortest bench has also run once at the corner crossings that the three corners
skip (`make crossings`, `doc/crossings.md`). Every block meets its rows there. The pump's two misses,
a late up steering gate at ss, 1.71 V and -40 C (-1481 ps) and the up DAC's headroom at ff, 125 C
and 1.71 V (2.59 %), were mended by transmission-gate drivers and a lower vcp (+12.1 ps and 1.18 %).

The loop bench uses the specification's two-run form, because the whole loop on transistors takes
several CPU seconds a simulated nanosecond. The settling run keeps the bias, PFD, slot lines, pump,
filter, sampler and logic on transistors and replaces the oscillator and dividers with a phase model
fitted to the transistor oscillator at the same corner (`measure tune`). It starts 0.5 ns off at the
fitted lock voltage with the lock detector's count set to 8, so PPM and PR turn on near period 12,
and runs 2.6 us at tt and 2.9 us at ss at xtrtol = 1 with a 50 ps largest step, and 2.5 us at ff
with a 200 ps largest step at reltol = 3e-4, because the fast corner's firings need the tighter
tolerance (`doc/failures.md`). `make settle-check` holds each against the same run at a quarter of
its steps (ss and ff on commits 4b899b9 and b3ff875). It fits the slow tail from ten periods after
that switch and takes the static phase error from the last 20 periods. The count run has every block
on transistors for 12.5 periods started 0.5 ns off. It counts 32 clock cycles in every divider
period and judges the pump's net charge into the filter in each of the last ten against I_cp times
the phase error. `loop.locked` is 1 only when both runs pass. The loop bench also runs the model's
step response from the same band, trims, lock count and first error, each oscillator at its own
800 MHz point, and compares it with the settling run period by period until PPM turns on
(`model_error_pct`).

The lock transient below is the settling run at tt of the clean-clone run above, its phase error
once a reference period and vctl at every time point, and the tuning curves are the ring bench at
tt and -40 C of the same run.

![Lock transient](doc/lock_transient.png)

![Tuning curves](doc/tuning_curves.png)

Only a line `SIGNOFF PASS` at the end of `signoff run` means signed off. Every row that is not met yet,
and every part of the specification not built yet, is listed in `signoff/pending` with its reason.

## Layout

| folder | contents |
|---|---|
| `analog/` | leaf blocks (`bias pfd slots sampler cp lpf vco div2 counter cmlbuf`) and the top `pll.spice` |
| `rtl/` | `pll_logic` and its parts, and the `d_cosim` wrappers `cosim_top` and `cosim_modulator` |
| `bench/` | the command bench `bench/run`, one file of steps a bench, and the ngspice decks |
| `measure/` | waveform measurement (`measure`) and its unit tests |
| `model/` | the C++ loop model (`pllmodel`), the logic bench (`logicbench`) and their tests |
| `tb/` | the logic testbenches and the Icarus reset test |
| `signoff/` | `pll.toml`, the locked limits and `pending` |
| `doc/` | datasheet, design review, failure notes, CI time and plots |
| `tests/` | test inputs (`cases/`) and planted faults (`faults/`) |
