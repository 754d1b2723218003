# CI time

The whole `.ci/run` took 47 minutes in the clean-clone run of 1e2c650, with the machine to itself.
That is within the 60 minutes that CI must keep to, but above the 30 that the specification aims at.
The spec check took 320 CPU minutes, the user and system time of every process that its benches
ran. The loop's three corners are the critical path: they start first and end the spec check. The
ff corner, whose settling run takes `reltol = 3e-4` (`doc/failures.md`), is the last. Its
oscillator fit and settling run took 39.7 CPU minutes, past the 35 that a corner may take. Since
1e2c650 every ngspice run off that chain runs at nice 10 (`bench/run`), so each settling run holds a
core of its own (wall 23.9, 24.1 and 38.1 minutes against CPU 23.8, 24.0 and 38.0). The run of
6adc39a before it, on the same benches without nice, took 65 minutes and 344 CPU minutes: its ff
settling run took 53.0 wall minutes for 43.9 CPU minutes. The runs of 7707c36, 7f44406 and 1bdd239
took 49.4, 45.6 and 47.3 minutes. The loop bench's `*_cpu_min` lines are each process's user and
system time.

A loop run starts its block parts beside its settling run, and its divider-phase and count runs
beside both, so it takes up to three cores. The model bench runs its block parts side by side (up
to eight jobs, the lines part's three codes among them), because it has three runs and the
quarter-Cz fault reruns it alone. The spur bench keeps one core a run. Every figure below is wall
time under the load of the whole run, measured from the start of `.ci/run`, and a bench's
`cpu_min` is the user and system time of every ngspice and pllmodel process that it ran.

## Clean-clone CI of commit 1e2c650

`.ci/run` in a fresh clone with an empty HOME and nothing else on the machine, started 2026-12-23
22:01:59, ended SIGNOFF OPEN on both configurations after 47 minutes, with only listed items failing
(31 of 39 items of `signoff/pll.toml`) and all four planted faults caught. Every row figure is that
of 6adc39a and b3ff875. `signoff/cp.toml` ended at minute 4.9 (its spec check 258 s), the spec
check of `signoff/pll.toml` took 39.8 minutes (2386 s) and ended at minute 44.9, and its three
planted faults took 3.1 minutes more. The benches are those of 6adc39a, with one reader of the CPU
report and every ngspice run off the loop's fit and settling runs at nice 10.

| bench | runs | CPU minutes a run | last ended (minute) |
|---|---|---|---|
| loop | 3 | 47.4 to 73.1 | 44.9 (ff), 32.3 (tt), 30.8 (ss) |
| spur | 15 | 5.50 to 8.61 | 39.5 |
| model | 3 | 4.29 to 6.95 | 36.4 |
| ring | 6 | 1.11 to 1.53 | 39.2 |
| slotline | 3 | 0.86 to 1.24 | 40.0 |
| sampler | 3 | 0.33 to 0.38 | 39.5 |
| divider | 6 | 0.09 to 0.13 | 39.5 |

The spec check's benches add up to 320 CPU minutes: loop 189.8, spur 101.6, model 15.6, ring 8.1,
slotline 3.0, sampler 1.1 and divider 0.6.

| loop part, process CPU minutes | tt | ss | ff |
|---|---|---|---|
| oscillator fit | 1.54 | 1.54 | 1.68 |
| settling run | 23.8 | 24.0 | 38.0 |
| settling run, wall | 23.9 | 24.1 | 38.1 |
| divider-phase run | 1.32 | 1.08 | 1.49 |
| count run, 12.5 periods | 41.5 (22.8 wall) | 16.1 | 21.6 |
| block parts | 4.93 | 4.61 | 6.57 |
| critical path, fit and settling run | 25.3 | 25.5 | 39.7 |

The clean-clone CI of 2e4ed03, whose tree differs from 1e2c650 in documents and pending reasons
alone, also took 47 minutes and ended the same way: the spec check of `signoff/pll.toml` 2322 s, its
faults 168 s, the settling runs 22.2, 24.0 and 36.8 CPU minutes (tt, ss, ff) and every row figure
the same.

The tt count run printed more CPU time than wall time (41.5 against 22.8 minutes), so some of its
work ran on a second thread; its figures are those of the earlier runs, and the cause has not
been looked into.

## Clean-clone CI of commit 6adc39a

`.ci/run` in a fresh clone with an empty HOME and nothing else on the machine, started 2026-12-23
20:49:54, ended SIGNOFF OPEN on both configurations after 65 minutes, with only listed items
failing (31 of 39 items of `signoff/pll.toml`) and all four planted faults caught. The benches are
those of b3ff875 and 7707c36, and every row figure is the same (phase error 23.6, 23.7 and 31.0 ps,
model agreement 2.87, 2.78 and 3.21 %, power 5.10 mW at tt). `signoff/cp.toml` ended at minute 6.0
(its spec check 320 s), the spec check of `signoff/pll.toml` took 56.3 minutes (3376 s) and ended
at about minute 62.6, and its three planted faults took 3.2 minutes more. Each run took more CPU
time than the same run of 7707c36 (the settling run at tt 29.0 CPU minutes against 22.4), which is
the machine, since no bench changed.

| bench | runs | CPU minutes a run | last ended (minute) |
|---|---|---|---|
| loop | 3 | 56.1 to 78.9 | 62.5 (ff), 48.1 (ss), 47.4 (tt) |
| spur | 15 | 6.69 to 9.33 | 39.3 |
| model | 3 | 5.36 to 6.99 | 42.0 |
| ring | 6 | 1.54 to 2.18 | 43.0 |
| slotline | 3 | 1.17 to 1.70 | |
| sampler | 3 | 0.39 to 0.54 | |
| divider | 6 | 0.11 to 0.19 | 43.9 |

The spec check's benches add up to 344 CPU minutes: loop 192.5, spur 115.5, model 18.2, ring 11.0,
slotline 4.3, sampler 1.5 and divider 0.9.

| loop part, process CPU minutes | tt | ss | ff |
|---|---|---|---|
| oscillator fit | 1.82 | 1.77 | 2.02 |
| settling run | 29.0 | 29.6 | 43.9 |
| settling run, wall | 38.8 | 39.3 | 53.0 |
| divider-phase run | 1.67 | 1.45 | 1.97 |
| count run, 12.5 periods | 19.6 | 18.1 | 23.8 |
| block parts | 5.44 | 5.16 | 7.17 |
| critical path, fit and settling run | 30.8 | 31.4 | 45.9 |

## Clean-clone CI of commit 7707c36

`.ci/run` in a fresh clone with an empty HOME and nothing else on the machine, started 2026-12-23
02:40:21, ended SIGNOFF OPEN on both configurations after 49.4 minutes, with only listed items
failing (31 of 39 items of `signoff/pll.toml`) and all four planted faults caught. The benches are
those of b3ff875 below, and every row figure is the same. `signoff/cp.toml` ended at minute 4.4
(16.6 CPU minutes), the spec check ran from minute 4.4 to 46.5, and its three planted faults took
2.9 minutes more.

| bench | runs | CPU minutes a run | last ended (minute) |
|---|---|---|---|
| loop | 3 | 42.5 to 58.3 | 46.5 (ff), 36.9 (ss), 36.5 (tt) |
| spur | 15 | 5.03 to 7.31 | |
| model | 3 | 4.03 to 5.77 | |
| ring | 6 | 1.16 to 1.53 | |
| slotline | 3 | 0.90 to 0.95 | |
| sampler | 3 | 0.35 to 0.41 | |
| divider | 6 | 0.08 to 0.11 | 32.2 |

The spec check's benches add up to 257 CPU minutes: loop 144.8, spur 85.6, model 14.1, ring 8.4,
slotline 2.8, sampler 1.1 and divider 0.6.

| loop part, process CPU minutes | tt | ss | ff |
|---|---|---|---|
| oscillator fit | 1.50 | 1.44 | 1.51 |
| settling run | 22.4 | 22.6 | 32.3 |
| settling run, wall | 30.0 | 30.5 | 40.1 |
| divider-phase run | 1.23 | 1.00 | 1.39 |
| count run, 12.5 periods | 15.1 | 13.8 | 18.1 |
| block parts | 3.81 | 3.71 | 4.95 |
| critical path, fit and settling run | 23.9 | 24.0 | 33.8 |

## Clean-clone CI of commit b3ff875

`.ci/run` in a fresh clone with an empty HOME, beside two `make settle-check` runs, started 2026-12-23 01:38:29, ended SIGNOFF OPEN on
both configurations after 57.3 minutes, with only listed items failing (31 of 39 items of
`signoff/pll.toml`) and all four planted faults caught. The 3e-4 and 50 ps runs of `make
settle-check` at ff took two cores for the whole run. The build with eight jobs took some 10
seconds, `signoff/cp.toml` ended at minute 4.4 (its pump bench's fifteen runs, 17.0 CPU minutes,
0.97 % for `current_match` at tt), the spec check of `signoff/pll.toml` ran from minute 4.4 to
53.5, and its three planted faults took 3.8 minutes more.

| bench | runs | CPU minutes a run | last ended (minute) |
|---|---|---|---|
| loop | 3 | 44.3 to 61.8 | 53.5 (ff), 42.9 (ss), 42.5 (tt) |
| spur | 15 | 5.08 to 7.79 | 33.7 |
| model | 3 | 4.41 to 5.91 | 37.7 |
| ring | 6 | 1.06 to 1.42 | 38.5 |
| slotline | 3 | 0.75 to 0.93 | |
| sampler | 3 | 0.31 to 0.34 | |
| divider | 6 | 0.08 to 0.11 | 39.0 |

The spec check's benches add up to 271 CPU minutes: loop 151.9, spur 92.5, model 15.1, ring 7.7,
slotline 2.5, sampler 1.0 and divider 0.6.

| loop part, process CPU minutes | tt | ss | ff |
|---|---|---|---|
| oscillator fit | 1.78 | 1.61 | 1.78 |
| settling run | 22.3 (2.6 us, 50 ps, 1e-3) | 22.6 (2.9 us, 50 ps, 1e-3) | 33.4 (2.5 us, 200 ps, 3e-4) |
| divider-phase run | 1.28 | 1.11 | 1.45 |
| count run, 12.5 periods | 16.1 | 14.7 | 19.3 |
| block parts | 4.44 | 4.21 | 5.85 |
| critical path, fit and settling run | 24.1 | 24.2 | 35.2 |

The loop's pump part now sweeps the codes in use and fires N and N/2 alone, which is all that the
step and the count check read, so the block parts cost 4.2 to 5.9 CPU minutes against 5.7 to 7.1.

## Clean-clone CI of commit 1bdd239

`.ci/run` in a fresh clone with an empty HOME and nothing else on the machine, started 2026-12-22
20:37:33, ended SIGNOFF OPEN on both configurations after 47.3 minutes, with only listed items
failing and all four planted faults caught. The benches and every row figure are those of 7f44406
below, and only documents and pending reasons changed between the two. `signoff/cp.toml` took 5.5
minutes, the spec check of `signoff/pll.toml` ran from minute 5.5 to 44.4, and its faults took 3.0
minutes more. With the whole machine free, signoff ran more benches beside the loop, whose corners
take three processes each (settling run, block parts, and the divider-phase and count runs), so the
load average rose to about 10 and the settling runs got some three quarters of a core for their
first half hour. The run therefore took longer than the loaded one below.

| bench | runs | CPU minutes a run | wall minutes a run | started (minute) | last ended (minute) |
|---|---|---|---|---|---|
| loop | 3 | 49.1 to 58.6 | 34.3 to 38.9 | 5.5 | 44.4 |
| spur | 15 | 4.73 to 8.53 | 6.4 to 11.2 | 5.5 | 33.5 |
| model | 3 | 4.24 to 6.33 | 2.6 to 3.2 | 30.6 | 34.9 |
| ring | 6 | 1.24 to 1.61 | 0.9 to 1.4 | 33.0 | 35.6 |
| logic, reset | 2 | under 0.01 | under 0.1 | 34.8 | 34.8 |
| slotline | 3 | 1.16 to 1.24 | 1.2 | 34.8 | 36.5 |
| sampler | 3 | 0.33 to 0.35 | 0.3 to 0.4 | 35.3 | 36.0 |
| divider | 6 | 0.09 to 0.11 | 0.1 | 35.9 | 36.2 |

The spec check's benches add up to 280 CPU minutes: loop 157.5, spur 93.4, model 15.1, ring 8.6,
slotline 3.6, sampler 1.0 and divider 0.6.

| loop part, minutes | tt | ss | ff |
|---|---|---|---|
| oscillator fit, process CPU | 1.76 | 1.82 | 1.87 |
| settling run, 50 ps largest step, process CPU | 23.5 | 24.0 | 27.5 |
| settling run, ngspice analysis time as printed | 31.7 | 32.2 | 36.3 |
| divider-phase run, process CPU | 1.46 | 1.51 | 1.53 |
| count run, 12.5 periods, process CPU | 17.1 | 16.1 | 20.7 |
| block parts, process CPU | 5.95 | 5.71 | 7.06 |
| critical path, fit and settling run, process CPU | 25.3 | 25.8 | 29.4 |

## Clean-clone CI of commit 7f44406

`.ci/run` in a fresh clone with an empty HOME, started 2026-12-22 19:16:39, ended SIGNOFF OPEN on
both configurations after 45.6 minutes, with only listed items failing and all four planted faults
caught. The 12.5 ps references of `make settle-check` shared the machine, a core each, at ss for the
first 8 minutes and at ff for the first 32, and the load average stood at 12 to 14 through the loop's
settling runs. `signoff/cp.toml` ran first (5.5 minutes, its pump bench's fifteen runs among them),
then the spec check of `signoff/pll.toml` from minute 5.6 to 43.2, then its three planted faults
(2.4 minutes).

| bench | runs | cores a run | CPU minutes a run | wall minutes a run | started (minute) | last ended (minute) |
|---|---|---|---|---|---|---|
| loop | 3 | 2 to 3 | 46.9 to 57.1 | 34.0 to 37.6 | 5.6 | 43.2 |
| spur | 15 | 1 | 4.97 to 7.38 | 7.5 to 11.6 | 5.6 | 33.5 |
| model | 3 | up to 8 | 4.00 to 5.14 | 2.5 to 2.8 | 31.5 | 34.8 |
| ring | 6 | 2 | 1.22 to 1.48 | 1.0 to 1.2 | 33.0 | 35.5 |
| logic, reset | 2 | 1 | under 0.01 | under 0.1 | 34.8 | 34.9 |
| slotline | 3 | 1 | 1.02 to 1.26 | 1.0 to 1.3 | 34.9 | 36.5 |
| sampler | 3 | 1 | 0.34 to 0.41 | 0.3 to 0.4 | 35.4 | 36.2 |
| divider | 6 | 1 | 0.10 to 0.12 | 0.1 | 35.9 | 36.3 |

The spec check's benches add up to 268 CPU minutes: loop 151.7, spur 89.4, model 13.4, ring 8.0,
slotline 3.4, sampler 1.2 and divider 0.7.

| loop part, minutes | tt | ss | ff |
|---|---|---|---|
| oscillator fit, process CPU | 1.78 | 1.61 | 1.81 |
| settling run, 50 ps largest step (2.6, 2.9 and 2.9 us), process CPU | 21.9 | 22.8 | 25.9 |
| settling run, ngspice analysis time as printed | 30.9 | 31.8 | 34.8 |
| settling run, iterations | 277993 | 280427 | 333578 |
| divider-phase run, process CPU | 1.27 | 1.38 | 1.41 |
| count run, 12.5 periods, process CPU | 16.9 | 15.7 | 20.6 |
| block parts, process CPU | 5.86 | 5.44 | 7.37 |
| critical path, fit and settling run, process CPU | 23.7 | 24.4 | 27.7 |
| other path, fit, divider-phase and count runs, process CPU | 20.0 | 18.7 | 23.8 |

The settling runs did 30 % (ss) and 26 % (ff) fewer iterations than the same runs at a 25 ps
largest step (403267 and 451910 iterations, the references of the `make settle-check` runs that
tried a 100 ps cap), and `make settle-check` holds them at ss but not at ff (`doc/failures.md`).
The spur runs cost 5.0 to 7.4 CPU minutes each against about 20 in the CI of a123f91, on a machine
loaded more heavily (681 CPU minutes in all), and their decks did not change apart from one line.
The model runs cost 4.0 to 5.1 against about 10, as they sweep and fire only the codes that their
own runs read.

## Where the spur and model benches spend their CPU

Both benches now print each block part's CPU minutes and their total (`cpu_min`), the user and
system time of every ngspice and pllmodel process. The table comes from hand runs at tt
(`signoff sim signoff/pll.toml spur --corner tt --samples 2 -j 2`, sample 1, and `model --corner
tt`) with other simulations on the machine, a lighter load than a whole CI run, in which a spur run
of 0b2db1f took 9 to 18 wall minutes on its one core. The spur decks are the same on the tree of
a123f91 and now.

| part | spur, sample 1 | model, tree of a123f91 | model, now |
|---|---|---|---|
| ring, 16 bands | 0.72 | 0.71 | 0.71 |
| pump static sweep (25 codes, model now 17) | 0.84 | 1.01 | 0.77 |
| pump lock-like firings (5 codes, model now 16 and 32) | 2.27 | 1.87 | 0.68 |
| lines, codes 0, 32 and 63 | 1.89 | 2.32 | 2.29 |
| sampler, divider and filter | 0.20 | 0.24 | 0.19 |
| pllmodel | 0.04 | under 0.01 | under 0.01 |
| total | 5.96 | 6.14 | 4.65 |

The same spur decks run again on the same tree gave 5.42 and 5.15 CPU minutes (samples 1 and 2)
against 5.96 and 6.34, so a bench's count moves by some 15 % with the load around it.

Starting ngspice costs little. The pump and lines decks, loaded with the sample's header and stopped
before any analysis, take about 2 CPU seconds, and the filter deck costs 0.17 seconds in all, so
sharing one ngspice process between decks would save seconds. The time goes into the transients.
A lines deck takes about 2300 time points, 90 ps apart on average against its 100 ps limit. With a
200 ps limit it cost as much and put tap 8 up to 273 ps later (code 32), and with a 50 ps limit it
cost 11 % more and put tap 8 61 to 65 ps earlier, with every width 6 to 15 ps wider. Those steps
shrink about fourfold for each halving, as the trapezoidal rule's do, so the 100 ps runs may sit
some 90 ps late at tap 8 (an estimate from these three runs, sample 1, tt). The firing deck spends 81 % of its 14400 time points in the
lock-like pairs, where the reference source has a corner every 200 ps. With a corner every 400 ps it
cost 25 % less, but the net charges moved by up to 0.23 fC (code 32), more than the 0.2 fC that the
deck is held to. The static sweep spends 82 % of its 5600 points settling after the code and tap
changes, not on its ramps.

The spur model locks from a cold start at every even ratio, so band search may count any band and
the model needs all 16 curves. For the same reason it reads the firing charge at every code in use,
and the pump_match row reads the static currents at every code 8 to 32. The model bench's own runs
read less: gain reads no firing charge and the cold start at N = 32 reads it at codes 16 and 32, so
that bench sweeps the 17 codes in use and fires those two alone.

## Where the count run spends its CPU

The count run's cost is the whole macro on transistors at a 25 ps step, not a part that could be
left out. In a hand run of its deck at ss on the tree of a123f91 it took 615.5 CPU seconds: 24307
time points (1599 rejected), almost all at the 25 ps cap that keeps 50 points in an output cycle,
and 102071 iterations, with 455 s of device evaluation, 65 s of factoring and 19 s of solving. The
matrix has 9596 equations, 5133 of them body nodes inside the kit's transistor models. Of the
macro's transistors the slot lines hold 689 and the pump 543, while the ring, dividers and CML
buffer hold fewer than 240 together, so taking the CML buffer out would save almost nothing and
would drop its share of `power_mw`. Parsing takes about 9 s a run, and the divider-phase run about
85 s, 30 s of it in its operating point.

Device bypass (`option bypass=1`) cut the count run by 21 to 30 % in side-by-side hand runs at the
three corners, with `count_ok`, `correction_ok` and `power_mw` (within 0.1 %) unchanged. It was not
taken: the count run's charge for a picosecond of error fell about 11 % against a run at a 12.5 ps
step without bypass (36.0 against 41.1 fC/ns at tt), the lowest charge ratio at ff fell from 0.91 to
0.74, and the deck's own operating point under bypass is wrong (0.8 A from the supply), so it would
need the phase run's operating point as nodesets. That reference run also showed that the 25 ps
step itself moves the count run's first errors by 23 to 69 ps against 12.5 ps (`signoff/pending`).

## Clean-clone CI of commit 0b2db1f

`.ci/run` in a fresh clone with an empty HOME, started 2026-12-22 06:38. For its first 35 minutes
one other simulation shared the machine (a band-search co-simulation on one core, stopped then).
Its spec check ended OPEN, with only listed rows failing, at minute 67, after the three loop
settling runs (2.6 us at tt, 2.9 us at ss and ff), so CI no longer keeps to its 60 minutes. Every
other bench of the spec check had ended by minute 47. The three planted faults took 5.5 minutes
more, and the run ended SIGNOFF OPEN after 75 minutes.

| bench | runs | cores a run | wall minutes a run | started (minute) | last ended (minute) |
|---|---|---|---|---|---|
| loop | 3 | 2 | 60 to 65 | 2.2 | 67 |
| spur | 15 | 1 | 9.0 to 18.0 | 2.2 | 42.4 |
| model | 3 | up to 8 | 5.1 to 5.5 | 40.1 | 45.9 |
| ring | 6 | 1 | 1.0 to 2.2 | 41.0 | 45.7 |
| logic, reset | 2 | 1 | under 0.1 | 45.5 | 45.5 |
| slotline | 3 | 1 | 1.3 to 1.6 | 45.5 | 47.2 |
| sampler | 3 | 1 | 0.4 | 45.7 | 46.5 |
| divider | 6 | 1 | 0.1 | 46.3 | 46.7 |

| loop part, CPU minutes | tt | ss | ff |
|---|---|---|---|
| oscillator fit | 4.53 | 3.96 | 4.42 |
| divider-phase run | 3.48 | 3.87 | 3.93 |
| count run, 12.5 periods | 25.5 | 24.1 | 28.1 |
| block parts, one after another (wall) | 16.9 | 15.4 | 19.7 |

The oscillator fit, which starts with the loop, cost 4.0 to 4.5 CPU minutes against 2.0 to 2.3 in
the two runs below, and the count runs twice as much as in the run of 33b0f36, so every deck ran
at about half the speed that those runs saw. The spur runs also fire the pump in both swap states
now. Both must be cut before CI fits its hour again: the settling runs are the critical path.

## Clean-clone CI of commit 0078580

`.ci/run` in a fresh clone with an empty HOME, started 2026-12-22 03:05, ended SIGNOFF FAIL after
69.4 minutes. Unlike the runs below it did not have the machine to itself: three other workers ran
short ngspice and Icarus jobs beside it for most of its first 45 minutes (load average 11 to 15), and
every bench's CPU count rose with that load. The settling runs did as much work as before (387111
iterations and 114979 time points at tt, against about 380000 and 113000) in 56.2, 54.2 and 60.5 CPU
minutes instead of 32, and the count runs took 27.4, 25.3 and 29.7 CPU minutes instead of 13 to 17.
The ff settling run is now 2.9 us long, with 452933 iterations. The run failed on two items that
`signoff/pending` did not match: `spur_reduction` at ff sample 3, and the row of
`static_phase_error`, which every sample met.

| bench | runs | cores a run | wall minutes a run | started (minute) | last ended (minute) |
|---|---|---|---|---|---|
| loop | 3 | 2 | 56.3 to 63.1 | 1.5 | 64.6 |
| spur | 15 | 1 | 10.4 to 15.5 | 1.5 | 41.3 |
| model | 3 | up to 8 | 5.2 to 5.5 | 38.8 | 45.2 |
| ring | 6 | 1 | 0.9 to 2.1 | 40.0 | 44.8 |
| logic, reset | 2 | 1 | under 0.1 | 44.1 | 44.1 |
| slotline | 3 | 1 | 1.2 to 1.5 | 44.1 | 46.2 |
| sampler | 3 | 1 | 0.4 to 0.5 | 44.8 | 45.7 |
| divider | 6 | 1 | 0.1 | 45.6 | 45.8 |
| faults (swap_stuck, cz_quarter, pr_after_trim_fail) | 7 | 1, model up to 8 | 4.9 for all | 64.6 | 69.4 |

| loop part, CPU minutes | tt | ss | ff |
|---|---|---|---|
| oscillator fit | 2.02 | 2.00 | 2.34 |
| settling run, 25 ps step (2.6, 2.6 and 2.9 us) | 56.2 | 54.2 | 60.5 |
| divider-phase run | 2.89 | 3.14 | 3.59 |
| count run, 12.5 periods | 27.4 | 25.3 | 29.7 |
| block parts, one after another (wall) | 13.8 | 13.0 | 17.4 |

The spur runs now fire the pump in both swap states, which adds a second lock-like firing deck to
each. The times of this run are not a measure of CI on a quiet machine.

## Clean-clone CI of commit 33b0f36

`.ci/run` in a fresh clone with an empty HOME, started 2026-12-21 22:30 with nothing else on the
machine, ended SIGNOFF OPEN after 38.4 minutes, with only listed rows failing and all three faults
caught. Its circuits, benches, model and logic are those of b11f793 (below), and every figure in
its `values.csv` equals that run's.

| bench | runs | cores a run | wall minutes a run | started (minute) | last ended (minute) |
|---|---|---|---|---|---|
| loop | 3 | 2 | 34.0 to 34.4 | 0.8 | 35.1 |
| spur | 15 | 1 | 5.7 to 7.8 | 0.8 | 21.8 |
| model | 3 | up to 8 | 2.9 to 3.3 | 20.4 | 24.0 |
| ring | 6 | 1 | 0.8 to 1.9 | 20.7 | 24.6 |
| logic, reset | 2 | 1 | under 0.1 | 23.6 | 23.7 |
| slotline | 3 | 1 | 0.8 to 0.9 | 23.6 | 24.9 |
| sampler | 3 | 1 | 0.3 to 0.4 | 24.3 | 24.9 |
| divider | 6 | 1 | 0.1 | 24.6 | 24.9 |
| faults (swap_stuck, cz_quarter, pr_after_trim_fail) | 7 | 1, model up to 8 | 3.3 for all | 35.2 | 38.4 |

The loop corners started at minute 0.8 and ended at minutes 35.1 (tt), 34.8 (ss) and 35.1 (ff).

| loop part, CPU minutes | tt | ss | ff |
|---|---|---|---|
| oscillator fit | 1.93 | 1.98 | 2.40 |
| settling run, 25 ps step (2.6, 2.6 and 2.5 us) | 32.3 | 31.9 | 31.8 |
| divider-phase run | 1.98 | 1.69 | 2.82 |
| count run, 12.5 periods | 14.7 | 13.2 | 17.1 |
| block parts, one after another (wall) | 7.07 | 6.73 | 8.60 |

## Clean-clone CI of commit b11f793

`.ci/run` in a fresh clone with an empty HOME, started 2026-12-21 21:46 with nothing else on the
machine. Installs, build and unit tests took under a minute. It ended SIGNOFF OPEN with only listed
rows failing, and all three faults caught.

| bench | runs | cores a run | wall minutes a run | started (minute) | last ended (minute) |
|---|---|---|---|---|---|
| loop | 3 | 2 | 33.1 to 34.5 | 0.8 | 35.2 |
| spur | 15 | 1 | 5.2 to 8.1 | 0.8 | 21.8 |
| model | 3 | up to 8 | 3.1 to 3.3 | 19.6 | 23.5 |
| ring | 6 | 1 | 0.9 to 1.3 | 21.4 | 24.0 |
| logic, reset | 2 | 1 | under 0.1 | 23.5 | 23.5 |
| slotline | 3 | 1 | 0.8 to 0.9 | 23.5 | 24.6 |
| sampler | 3 | 1 | 0.3 to 0.4 | 23.8 | 24.5 |
| divider | 6 | 1 | 0.1 | 24.3 | 24.6 |
| faults (swap_stuck, cz_quarter, pr_after_trim_fail) | 7 | 1, model up to 8 | 3.4 for all | 35.3 | 38.7 |

The loop corners started at minute 0.8 and ended at minutes 34.8 (tt), 33.9 (ss) and 35.2 (ff).

| loop part, CPU minutes | tt | ss | ff |
|---|---|---|---|
| oscillator fit | 2.10 | 2.03 | 2.08 |
| settling run, 25 ps step (2.6, 2.6 and 2.5 us) | 31.8 | 31.0 | 32.2 |
| divider-phase run | 2.04 | 1.82 | 2.40 |
| count run, 12.5 periods | 13.8 | 12.4 | 16.9 |
| block parts, one after another (wall) | 6.97 | 6.60 | 8.93 |

The settling runs cost about 12 CPU minutes a microsecond, against 18 to 19 in the runs below,
with the same number of time points and iterations (114565 and 385914 at ff, against 112656 and
379115 for the old pump's 2.5 us run at ff on a machine with 8 to 10 other simulations). ngspice's
CPU count rises with the load of the machine, and after its first 25 minutes this run held no more
than eight simulations. The faults took 3.4 minutes instead of 8.6 to
10.4, because the model bench that the quarter-Cz fault reruns now runs its parts side by side.
The block parts still cost about 5 to 8 minutes a spur run on one core, against the 4 CPU minutes
aimed at (listed as `ci_time` in `signoff/pending`).

## Clean-clone CI of commit 2a8290b

This and the next run came before the pump's hand-over repair, with the ff settling run at 3.0 us.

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
  runs 2.6 us (2.5 us at ff, 3.0 us before the pump's repair) instead of 4 us. Its 25 ps step at
  `xtrtol = 1` agrees with a 6.25 ps step (`make settle-check`, `doc/failures.md`, loop bench) and
  costs about 1.5 times the 100 ps step.
- The model bench runs its block parts side by side, the PFD part after the lines part, which
  brought the faults from 8.6 to 10.4 minutes down to 3.4.
