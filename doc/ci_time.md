# CI time

The spec check of a whole `signoff run signoff/pll.toml` of this tree took 112 minutes on the 8-core
machine in the clean-clone run below, with hand runs beside it, and should take about 100 to 105 on
an idle machine (an estimate), against the 60 minutes that CI aims at. Nearly all of it is simulation, and the loop bench at ff is
the critical path. `signoff` queues its runs in the order of the rows, those of the locked limits
first, so the ring, spur and model runs take every worker for the first 40 to 50 minutes and the
loop's three corners start only then. The ff loop's settling run alone takes about 60 CPU minutes.

Every figure below is wall time under the load of a whole run, in which eight or more
single-threaded simulations share the machine. In the run below a model or spur run started its
seven block parts side by side, so the machine was loaded far beyond its eight cores while the spur
runs lasted, and every spur run took 15 to 22 minutes.

## Clean-clone CI of commit 7710e3f

`.ci/run` in a fresh clone with an empty HOME, started 2026-12-21 05:29. Build and unit tests took
about 3 minutes and the spec check 6709 s (112 minutes). During its first 35 minutes a loop run at tt
and a slotline run of the stuck-swap fault ran beside it by hand, and during its loop phase a model
run of the quarter-Cz fault (about 140 CPU minutes in all), so a run on an idle machine should be
about 12 minutes shorter. This commit still planted the quarter-Cz fault, which has since been taken
out of `pll.toml` for time.

| bench | runs | wall minutes a run | started (minute) | last ended (minute) |
|---|---|---|---|---|
| ring | 6 | 5.1 to 8.3 | 0 | 8 |
| spur | 15 | 14.8 to 22.1 | 0 | 46 |
| model | 3 | 8.9 to 13.8 | 26 | 48 |
| loop | 3 | 48.0 to 68.0 | 39 | 112 |
| logic, reset | 2 | under 0.1 | 44 | 44 |
| slotline | 3 | 9.5 to 15.4 | 44 | 61 |
| sampler | 3 | 1.3 to 1.6 | 46 | 49 |
| divider | 6 | 1.9 to 2.5 | 49 | 56 |

Inside the loop bench the settling run is the long part. CPU minutes are ngspice's own count, and
the parameter parts run one after another beside the settling run.

| loop part | tt | ss | ff |
|---|---|---|---|
| oscillator fit | 6.2 | 5.9 | 8.2 |
| model's block parts, one after another (wall) | 19.6 | 18.6 | 22.2 |
| settling run, 4 us | 43.6 | 41.9 | 59.6 |
| divider-phase run | 4.1 | 3.2 | 4.7 |
| count run, 12.5 periods | 27.2 | 24.5 | 28.9 |

## What was tried

- The pump's five mismatch samples a corner come from the spur bench's pump part, which runs every
  code, instead of fifteen pump runs of their own beside the loop.
- The settling run's options were tried one at a time at ff over 0.4 us (`doc/failures.md`, loop
  bench). None saves time without moving the figures, and the run is not converged in time step as
  it stands (`signoff/pending`, `settle_timestep`).
- Since that run the spur and model benches run their block parts one after another, as the loop
  bench already did, so that each run takes one core and the first runs end sooner. The figures
  do not change, because every part is the same deck. A model run at tt this way gave the figures
of the CI run below exactly and took 12 minutes alone. A whole `.ci/run` of this tree in a fresh
clone with an empty HOME was started at 07:49 on 2026-12-21, but a whole run takes well over the
time that was left, so its verdict and bench times are not known, and nothing here comes from it.
- The quarter-Cz and stuck-swap faults are out of `pll.toml`, because each reruns a bench at three
  corners after everything else (about 7 and 20 minutes). Hand runs of both on this tree catch them
  (`signoff/pending`).
