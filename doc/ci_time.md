# CI time

A whole `signoff run signoff/pll.toml` of this tree takes about 105 minutes on the 8-core machine,
against the 60 minutes that CI aims at. Nearly all of it is simulation, and the loop bench at ff is
the critical path. `signoff` queues its runs in the order of the rows, those of the locked limits
first, so the ring, spur and model runs take every worker for the first 30 minutes and the loop's
three corners start only then. A run of the ff loop lasts about 70 minutes under that load.

Every figure below is wall time under the load of a whole run, in which eight single-threaded
simulations share the machine. One simulation alone runs about twice as fast: the ring part of a
spur sample took 206 s in the whole run and 93 s alone.

## Whole sign-off run of the work tree

This run had the count run at 14.5 periods, the model's block parts one after another, and all three
planted faults. The spec check took 6332 s and the faults 1394 s.

| bench | runs | wall minutes a run | started (minute) | last ended (minute) |
|---|---|---|---|---|
| ring | 6 | 3.5 to 4.4 | 0 | 4 |
| spur | 15 | 9.5 to 18.1 | 0 | 34 |
| model | 3 | 12.1 to 21.1 | 16 | 46 |
| loop | 3 | 53.3 to 73.2 | 29 | 106 |
| logic, reset | 2 | under 0.1 | 33 | 33 |
| pump | 15 | 5.5 to 7.7 | 33 | 58 |
| slotline | 3 | 6.2 to 10.5 | 53 | 68 |
| sampler | 3 | 1.1 to 1.2 | 58 | 61 |
| divider | 6 | 1.3 to 2.0 | 60 | 63 |

Inside the loop bench the settling run is the long part. Its CPU minutes are ngspice's own count.

| loop part | tt | ss | ff |
|---|---|---|---|
| oscillator fit | 4.8 | 5.8 | 5.9 |
| filter and pump parameters (wall) | 4.8 | 5.5 | 6.9 |
| settling run, 4 us | 51.3 | 47.3 | 66.2 |
| divider-phase run | 3.4 | 3.6 | 4.5 |
| count run, 14.5 periods | 37.6 | 33.9 | 41.7 |

## Clean-clone CI of the first commit

`.ci/run` in a fresh clone with an empty HOME took 3692 s. Build and unit tests took about
2 minutes, the spec check 2926 s and the faults 663 s, with the model's block parts side by side.
Every loop run stopped within two minutes on a pump run of one code (`doc/failures.md`), so this
run shows the other benches without the loop's load.

| bench | runs | wall minutes a run | started (minute) | last ended (minute) |
|---|---|---|---|---|
| ring | 6 | 4.7 to 6.9 | 0 | 7 |
| spur | 15 | 10.7 to 16.2 | 0 | 34 |
| model | 3 | 8.1 to 11.6 | 18 | 37 |
| pump | 15 | 3.4 to 4.8 | 34 | 44 |
| slotline | 3 | 4.5 to 6.8 | 40 | 49 |
| sampler | 3 | 0.6 | 43 | 43 |
| divider | 6 | 0.7 to 0.9 | 43 | 45 |

## What the committed tree runs

The loop bench is back to every pump code, the count run is 12.5 periods and the model's parts run
side by side. Only the logic fault is planted in `pll.toml`, because the two circuit faults would
rerun the model and slotline benches at three corners after everything else (about 9 more minutes,
`signoff/pending`). From the two runs above a whole run should take about 31 minutes before the ff
loop starts and about 70 minutes for it, so about 105 minutes with the build and the logic fault.
That is the figure in `signoff/pending` (`ci_time`), and it has not been measured as one run.

A whole `.ci/run` of commit 725d0d8 in a fresh clone with an empty HOME was started, but it could
not finish in the time left, so no measured whole-run figure stands for this tree yet.
