# ossa-spread

ossa-spread is a ring PLL clock generator for a SKY130 1.8 V system on chip. It multiplies a 25 MHz
reference by an even ratio N from 16 to 32, giving 400 to 800 MHz in 50 MHz steps, and suppresses the
reference spur with random pulse position modulation and pulse repetition (4-PPM with 2-PR) on the
charge pump. Every reference period the pump fires twice, 20 ns apart at half current, and both firings
move together into one of four slots 5 ns apart chosen by a 15-bit LFSR (Thambidurai, "On Pulse
Position Modulation and its Application to PLLs for Spur Reduction", sections 2.4.1 to 2.4.3).

```
 ref ─┬─► pfd ─ up, dn ─► slots (swap crossbar, lines A and B, 8 taps each) ─ a[7:0], b[7:0] ─► cp ─► lpf ─ vctl
      │    ▲                                                                   ▲ s, swap, ppm, pr, code
      │    └── div ◄─ counter (÷M) ◄─ div2 ◄─ clk ◄─ vco (follower, ring, 4-bit bank)   │
      │                                            └─► cmlbuf ─► outp, outn            │
      └─► logic (lfsr15, modulator) ───────────────────────────────────────────────────┘
          bias: pump, slot and CML reference currents
```

The circuits are hand-written ngspice subcircuits on the SKY130 devices, one block a file in
`analog/`, with `analog/pll.spice` as the top level. The logic is SystemVerilog in `rtl/`, and it runs
inside the transistor loop through ngspice's `d_cosim` with Icarus. The measurement code is C++17 in
`model/`. `doc/design_review.rst` keeps the review findings with the test or run that covers each one,
and `doc/failures.md` the faults met during bring-up.

## Results

Every figure comes from the schematic (transistors with junction areas and estimated wire loads),
none from an extracted layout, and each names the bench of `signoff/pll.toml` that made it. Range
rows hold at the three corners at -40 C and 125 C, the loop rows at each corner. The figures are
from `.ci/run` in a clean clone of this tree, made before the last two changes to how the loop bench
judges its runs. In that run the ss loop stopped on a co-simulation message now bounded by the bench
(`doc/failures.md`), and the count run's correction was judged by vctl alone, so the loop figures
were computed again by the final `measure` from that run's own waveforms.

| row | limit | worst figure | where | bench (source) |
|---|---|---|---|---|
| range_low | at most 400 MHz | 368 MHz | ff 1.89 V 125 C | ring (schematic) |
| range_high | at least 800 MHz | 865 MHz | ss 1.71 V -40 C | ring (schematic) |
| band_overlap | at least 10 % | 42.7 % | ss 1.71 V -40 C | ring (schematic) |
| divider_top_short, divider_top_long | 32 cycles a div period | 32 in every period, up to 1785 MHz | every corner | ring (schematic) |
| lock_typical | 1 | 1 | tt | loop, both runs (schematic) |
| lock_corners | 1 at every corner | 1 at tt, ss and ff | tt, ss 1.71 V 125 C, ff 1.89 V -40 C | loop, both runs (schematic) |
| phase_error | at most 100 ps | 8.3 ps (tt), 27.3 ps (ss), 21.2 ps (ff) | each corner | loop, settling run (schematic) |
| power | at most 28 mW | 5.33 mW | tt | loop, count run (schematic) |
| spur, spur_reduction, jitter, phase_margin, bandwidth, lock_time, model_agreement | | not built | | model (pending) |
| logic_bench, reset_test, flow rows | | not built | | logic (pending) |

The loop bench uses the specification's two-run form, because the whole loop of about 1400
transistors runs about 2 s a simulated nanosecond and 5 us would take hours. The settling run keeps
the bias, PFD, slot lines, pump, filter and logic on transistors and replaces the oscillator and
dividers with a phase model fitted to the transistor oscillator at the same corner (`measure tune`).
It starts 2 ns off and runs 5 us, and its last 40 periods give `locked`, the static phase error and
the pump firings. The count run has every block on transistors for fourteen periods, started at the
fitted lock voltage 0.5 ns off, and shows 32 clock cycles in every divider period and a correction of
the right sign. It also gives the macro's power. `loop.locked` is 1 only when both runs pass.

The lock transient below is the settling run at tt of that CI run, and the tuning curves are the
ring bench at tt and -40 C.

![Lock transient](doc/lock_transient.png)

![Tuning curves](doc/tuning_curves.png)

Only a line `SIGNOFF PASS` at the end of `signoff run` means signed off. Every row that is not met yet,
and every part of the specification not built yet, is listed in `signoff/pending` with its reason.

## Getting started

The machine needs ngspice 45 with XSPICE `d_cosim` and Icarus' `ivlng`, Icarus Verilog, Yosys, the
SKY130 PDK under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off tool. Two
commands set up a fresh machine and run the main job and the tests:

```
make lock     # the closed loop on transistors at tt, with doc/lock_transient.png
make test     # unit tests, then signoff run on every configuration in signoff/
```

`make unit` runs the measurement-code tests and the logic testbench alone. `make ring` and
`make slotline` run those benches at tt, and `make plots` redraws the plots from the last runs.
`.ci/run` installs the packages, builds everything and calls `make test`. In the clean-clone run on
an 8-core machine the ring bench and the tt and ss loops were done within 55 minutes and the ff loop after
about 90, so the whole run takes about 90 minutes and misses the 30-minute aim. Most of it is the loop bench's settling run, about 25 minutes a corner
alone and 40 to 60 minutes under the full load of `signoff run`, the longest at ff.

## Layout

| folder | contents |
|---|---|
| `analog/` | leaf blocks (`bias pfd slots cp lpf vco div2 counter cmlbuf`) and the top `pll.spice` |
| `rtl/` | `lfsr15`, `modulator` and the `d_cosim` wrapper `cosim_top` |
| `bench/` | the command bench `bench/run` and its ngspice decks |
| `model/` | measurement code (`measure`) and its unit tests |
| `tb/` | the logic testbench |
| `signoff/` | `pll.toml`, the locked limits `pll.limits.toml` and `pending` |
| `doc/` | design review, failure notes, datasheet and plots |
| `tests/` | test inputs (`cases/`) and planted faults (`faults/`) |
