# CI time

The whole `.ci/run` of commit 2a8290b took 68 minutes on the 8-core machine in the clean-clone run
below, against the 60 minutes that CI aims at. The spec check took 58 minutes and the three planted
faults 8.6 minutes more. The loop's ff corner is the critical path: its oscillator fit
and settling run end the spec check, and every other bench had finished by minute 36.

The locked limits open with the loop rows, so `signoff` starts the loop's three corners first. A
loop run starts its block parts beside its settling run, so it takes two cores, and with five spur
runs beside the three loop corners the machine carried 10 to 12 single-threaded simulations for the
first half hour. Every figure below is wall time under that load, measured from the start of
`.ci/run`.

## Clean-clone CI of commit 2a8290b

`.ci/run` in a fresh clone with an empty HOME, started 2026-12-21 15:25. Installs, build and unit
tests took about a minute. Nothing else ran on the machine for the first 42 minutes, and then a
sampler run and two spur runs by hand (about 10 CPU minutes) between minutes 42 and 49.

| bench | runs | cores a run | wall minutes a run | started (minute) | last ended (minute) |
|---|---|---|---|---|---|
| loop | 3 | 2 | 51.8 to 58.0 | 1 | 59 |
| spur | 15 | 1 | 5.8 to 11.0 | 1 | 30 |
| model | 3 | 1 | 5.6 to 7.1 | 25 | 37 |
| ring | 6 | 1 | 1.1 to 1.6 | 29 | 34 |
| logic, reset | 2 | 1 | under 0.1 | 32 | 33 |
| slotline | 3 | 1 | 1.1 to 2.2 | 33 | 36 |
| sampler | 3 | 1 | 0.5 to 0.6 | 34 | 35 |
| divider | 6 | 1 | 0.1 to 0.2 | 35 | 35 |
| faults (swap_stuck, cz_quarter, pr_after_trim_fail) | 7 | 1 | 8.6 for all | 59 | 68 |

Inside the loop bench the fit and the settling run follow one another, and beside them run the
divider-phase run, the count run and the model's six block parts. CPU minutes are ngspice's own
count, as the bench prints them.

| loop part | tt | ss | ff |
|---|---|---|---|
| oscillator fit | 3.04 | 3.25 | 3.29 |
| settling run, 25 ps step (2.6, 2.6 and 3.0 us) | 49.0 | 48.3 | 54.5 |
| divider-phase run | 3.11 | 2.14 | 4.30 |
| count run, 12.5 periods | 22.1 | 20.4 | 24.6 |
| block parts, one after another (wall) | 9.57 | 8.78 | 12.3 |

A spur run is the seven block parts and the model. On an otherwise idle machine one ff spur run took
9.4 minutes with one other beside it: ring 1.2, pump static run 1.0, pump firing run 1.4, lines
5.4 (three codes of about 1.8 each), sampler, divider and filter 0.4, model under 0.1 (hand run of
the spur bench, ff samples 1 and 2). At ss two runs took 8.6 CPU minutes together.

The run ended SIGNOFF FAIL for one reason: the stuck-swap fault's slot-line run at ff stopped at its
operating point ("timestep too small"), so that corner gave no figure, although tt and ss caught the
fault (30.5 and 19.3 ps against at most 10). The slot-line bench's own decks now add a 1 TOhm shunt
for the operating point, and the fault's bench then fails at every corner (19.3 to 38.6 ps, slotline
bench with the patch by hand, `doc/failures.md`). The quarter-Cz fault gave 31.7, 37.0 and 25.6 degrees
of margin (tt, ss, ff) and the logic fault 6 failures, both caught.

## Clean-clone CI of commit cc5dfaa

The same `.ci/run` of cc5dfaa, which adds the sampler part's 80 ps span, the slot-line shunt and
`make setup`, started 2026-12-21 16:38 with nothing else on the machine. It took 73 minutes and ended
SIGNOFF OPEN: the spec check took 61.5 minutes with the same figures as above (ss sample 1 now gives
its figures, ff sample 5 still none, slot-line figures as in the README), and the three faults 10.4
minutes, each caught. The ff settling run again ended the spec check, some 4 minutes later than in
the run above, so a whole run varies by a few minutes with how the first half hour is loaded.

## What was tried

- The loop rows first in the locked limits, so the loop no longer waits behind the ring and spur
  runs (before, its corners started about 35 minutes in).
- Block parts cut to what the model reads: the pump's static currents from slow vctl ramps instead
  of 5 us dwells at five levels, and its firing charge from one lock-like run at five codes; lines
  runs that stop themselves once tap 8 has fired, with the PFD's width from the same run; the ring
  at six control levels; the divider part and bench at 800 MHz only; the sampler part at 8 ps steps.
  Together they still cost about 6 to 9 CPU minutes a run against the 4 that were aimed at, most of
  it the lines part (about 5 CPU minutes at ff).
- The slot-line bench runs only codes 0 and 1 and the pulse run (1.1 to 2.2 minutes, from 9.5 to
  15.4).
- The settling run brings PPM and PR on at period 12 through a lock count of 8, holds 20 periods and
  runs 2.6 us (3.0 us at ff) instead of 4 us. Its 25 ps step at `xtrtol = 1`, the only setting near
  convergence at both ss and ff (`doc/failures.md`, loop bench), costs about 1.5 times the 100 ps
  step, which keeps the ff corner near 58 minutes.
