Design review
=============

The plan was reviewed against the requirements before any circuit was drawn, by reviewers who
had no part in it. Each finding below is a concrete failing case with its severity, the fix taken
into the plan, and the test or run that covers it in this tree. "Not built yet" names the part that
will cover it, and that part stands in ``signoff/pending``. Figures name their run and come from
the schematic unless said otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A 5 ns cell of one starved inverter ramps at about 0.18 V/ns, so a 1 ns lock pulse dies in
       the first cell and only tap 0 fires.
     - block cannot work
     - PFD reset widened by T_x = 2.5 ns, pulses narrowed back by T_x in the pump, cells of five
       or more stages of about 1 ns.
     - The slotline bench (``make slotline``) drives the lines from the PFD's own lock pulse
       through real edges at tt: every tap of both lines carries it, 4.80 to 4.85 ns wide. The loop
       bench's settling run shows one group A and one group B firing a period on both up and dn,
       with all four slots of each group in use. The slotline bench at ss, ff and the crossings is
       not run yet.
   * - R2
     - The same slow ramp gives about 8.6 ps rms a cell, 10 to 13 ps at the output.
     - margin lost
     - Stages sized for at most 1.3 ps a cell.
     - Not built yet: the per-cell ``.noise`` estimate of the slots bench and the model's jitter by
       source.
   * - R3
     - With PPM and PR on, the UP and DN lines differ by up to one trim step and each firing
       carries a doublet that PPM cannot spread, so the spur reduction is negative.
     - row fails
     - Lines swapped each period by a Manchester-coded LFSR bit, crossbars at the line inputs and
       after the narrowing.
     - The swap runs in the loop (``swap_pairs_ok`` of the loop bench). The spur bench runs five
       mismatch samples at each corner, with the trims that ``slot_trim`` finds through the model's
       sampler. The planted fault ``tests/faults/swap_stuck.patch`` holds the swap register at 0
       and failed the slotline bench's ``swap_width_diff`` row in a whole run (19 to 33 ps) and in
       a hand run at tt of the present slot lines (30.9 ps), but it is not in CI for time
       (``signoff/pending``). The one-step trim case is not built yet.
   * - R4
     - Selects changed on the reference edge cut the first firing short when div leads.
     - margin lost
     - Group A retimed at 3T/4 and group B at T/4 from ``refq``.
     - Group A of ``cp`` takes its selects on the falling edge of ``refq`` and group B on the
       rising edge. The bench of pfd, slots and cp at plus and minus 1, 2 and 4 ns and the loop at ff
       with div leading are not built yet.
   * - R5
     - Band search held vctl at 0.9 V, so the ring locked where K_vco/f is 2 to 5 per volt.
     - rows fail
     - Native follower with a fixed current beside it, lock point near vctl 1.1 V.
     - Replaced by R12: the ring bench prints the local K_vco/f at the lock point of the band that
       band search picks for every ratio, at every corner and temperature end.
   * - R6
     - Passive corners and a 15 % I_cp R spread break margin and bandwidth at N = 16.
     - rows fail at corners
     - I = k vdd / R_bias of the filter's resistor, filter 10 kOhm, 80 pF, 1 pF.
     - ``bias`` makes I = vdd / (2 R_bias). A hand run gives I R within -5.45 % and +5.38 % of
       tt, because the law carries the 5 % supply tolerance (listed). The model sweep over N and
       corners is not built yet.
   * - R7
     - Pump current into the held node during trim and band search moves vctl 0.28 V.
     - block cannot work
     - Pump ``off`` during trim and hold, hold through the pump's buffer.
     - ``off`` and ``hold`` steer both currents to the dummy branch, and hold drives vctl through
       the pump's buffer. The model's cold start showed vctl still 48.5 mV from vhold 1 us after
       hold from a cold filter, so band search now waits 4 us before it counts. The model's cold
       start prints the largest distance in any count window (row ``hold_settle``, at most 20 mV).
       The lpf and cp bench with the trim pattern is not built yet.
   * - R8
     - After ``trim_fail``, PR on with only tap 0 firing halves the charge.
     - rows fail in the fallback
     - Code N/2 only while the repeat firing is enabled.
     - The modulator gives code N/2 only while ``pr`` is set, and ``pll_logic`` forces PPM and PR
       off after ``trim_fail``. The logic bench's three trim-fail cases check trim_fail = 1, ppm =
       0, pr = 0 and code N after lock, and the planted fault ``pr_after_trim_fail`` must fail them.
       The model prints the least margin and bandwidth after a failed trim (``pm_fallback_*``).
   * - R9
     - Band search takes 8.4 us, not the 6 us budgeted.
     - margin lost
     - Budget re-made: band search 8.4 us, acquisition 5 us.
     - The model bench's cold start prints each phase's duration at every corner.
   * - R10
     - Recomputed jitter is 8 to 12 ps against a 7 ps target.
     - margin lost
     - Split re-made to 12 ps, ring at most -97 dBc/Hz at 1 MHz.
     - Not built yet: the model's jitter by source and the ring's ISF estimate.
   * - R11
     - With PPM on, unequal width changes of the two lines leave 175 ps of static phase error.
     - row fails
     - The swap averages the line widths, UP/DN width difference within 10 ps.
     - The slotline bench gives an UP/DN width difference after the swap of at most 5 ps at tt,
       while the width grows by 19 ps along line A and 45 ps along line B (listed). The loop bench's
       settling run gives a static phase error of 8 ps at tt, 27 ps at ss and 21 ps at ff (``phase_error``).

Second review
-------------

A second reading of the plan found five more cases. They are numbered S1 to S5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - During acquisition the ring can overshoot past the counter's 450 MHz limit. A missed count
       makes div later still, and the loop latches at the top rail.
     - block cannot work
     - div2 and the counter must divide at the fastest the ring reaches with vctl at the rail, in
       any band, at every corner.
     - The ring bench runs band 15 with vctl at the supply, M = 16, and counts clock cycles in
       every div period, rows ``divider_top_short`` and ``divider_top_long``. The fastest case,
       1785 MHz at ff -40 C, counts 32 in every period.
   * - S2
     - A slow line near two periods fools the sampler, so the trim settles at a wrong code
       without ``trim_fail``.
     - row fails
     - Also sample tap 3 on the reference edge and treat a high as too long. Model the sampler on
       the waveform.
     - ``sampler`` samples tap 8 and tap 3 on the reference edge (sampler bench rows
       ``sampler_offset`` and ``sampler_window``), and ``slot_trim`` treats q3 as too long. The
       logic testbench and the logic bench trim a line near two periods and raise ``trim_fail``.
       The model samples the lines' waveforms with the sampler's measured offset.
   * - S3
     - A ``wide_clr`` driven by the logic can hold the lock detector's input clear for ever.
     - block cannot work
     - ``wide_clr`` removed. ``slots`` copies the latch to a register on each falling edge of
       ``refq`` and then clears it.
     - ``slots`` has no ``wide_clr``. A hand run at tt keeps ``wide`` at 0 with div 1 ns late and
       sets it with div 3 ns late. ``lock_detect`` reads the register at each reference edge, and
       the logic bench's 5 ns step loses and regains lock.
   * - S4
     - Nothing returns the extracted pump to the loop, so 2 fC of layout charge could break the
       phase error row unseen.
     - row fails after layout
     - ``signoff/cp.toml`` must also run the spur, model and loop benches with the extracted pump.
     - Not built yet: the drawn pump and ``signoff/cp.toml``.
   * - S5
     - The jitter row names no ratio, and N = 16 has the lowest bandwidth, so 400 MHz can miss
       while 800 MHz passes.
     - row fails
     - ``model.jitter_ps`` is the worst over every ratio. The ring must reach -97 dBc/Hz at 1 MHz
       at 800 MHz and -103 dBc/Hz at 400 MHz.
     - Not built yet: the model's jitter by source (listed in ``signoff/pending``). The model's
       margin and bandwidth already cover every ratio.

After the first closed loop
---------------------------

The first closed loop was read as a design review, with its netlists, benches, measurement code and
plots, and its regression run was repeated on a clean clone. The cases below came from that reading
and are numbered R12 to R20.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R12
     - Every band was flat from vctl 0.5 V to about 1.0 V, because a vdd-referred fixed current
       set the ring supply until the follower turned on. Band search put 800 MHz on the knee (band
       14 at tt -40 C, K_vco/f about 0.2 per volt), and the range rows counted the flat part.
     - rows fail
     - Every current of the oscillator is a copy of one set by vctl (a native device and a
       ``res_high_po`` resistor), so the ring tunes as a current-fed ring over the whole range and
       no current follows vdd. A band counts only where its local K_vco/f lies within 0.5 to 1.15
       per volt.
     - Ring bench at every corner and temperature end: range and overlap over that span, the local
       K_vco/f at the band rule's lock point for every ratio (rows ``kvco_lock_low`` and
       ``kvco_lock_high``) and the supply pushing at 800 MHz. The model takes its gain from the same
       points (``params_ring``).
   * - R13
     - The regression took 83 minutes on 8 cores at landing, most of it the loop's 5 us settling
       run.
     - project cannot land
     - Settling run from a 0.5 ns step, now 2.6 to 3.0 us with an early mode switch, count run of
       ten periods, divider-phase run stopped at its first edge, and each bench's model parts run
       one after another on one core. The pump's five mismatch samples a corner come from the spur
       bench's pump part. The locked rows open with the loop, so its corners start first (R25).
       The whole run is still over the aim (``signoff/pending``, ``ci_time``).
     - ``doc/ci_time.md`` from the clean-clone run of 2a8290b, with all three planted faults.
   * - R14
     - The slot-line and pump benches fed their blocks from ideal currents, which added a supply
       term and dropped the resistor's corner spread.
     - model rows wrong at corners
     - Every bench that feeds the model uses the ``bias`` block with its real loads.
     - Slotline, pump, sampler and divider benches, and every ``params_*`` part of the model's
       parameter file.
   * - R15
     - The count run passed when the error shrank by 20%, which a silent pump or one of the wrong
       sign can give.
     - a lock row can pass unsupported
     - The count run judges the pump's net charge into the filter in every period against the
       pump current times the phase error (sign, and 0.5 to 2 times the size).
     - ``measure count`` with unit tests of a silent pump, a pump of the wrong sign and one of half
       and double the size; loop bench ``correction_ok``.
   * - R16
     - Up and down steering gates were driven unlike, and the unit sources and the up path's
       replica mirrors were small, so up and down mismatched by about 1.5 fC and 3.5% sigma.
     - row at risk
     - Up and down paths drawn alike (drivers, gate loads, mirrors of four times the reference),
       6 um long unit sources, and ``mult`` beside ``m`` so that an array's mismatch is modelled.
       Fired together as in the loop, up still gave more charge than down, so the cascode bias
       now carries four times the current (it sagged by 85 mV under firing) and the down dummy
       has a driver of its own (it took about 4 fC from each firing). The down switch's turn-off
       tail is still open (``doc/failures.md``).
     - Row ``pump_match`` with five samples at every corner, from the spur bench's pump part,
       which is the pump bench's run at every code with the sample's mismatch; the model's static
       phase error at every ratio with each sample (row ``static_phase_error``); the count run's
       charge check in the loop bench.
   * - R17
     - Running the spur, model and loop benches again on the extracted pump would double CI.
     - project cannot land
     - The drawn pump will get its ``layout`` key in ``pll.toml``.
     - Not built yet: the drawn pump (listed in ``signoff/pending``).
   * - R18
     - Band search raised ``band_fail`` where the band could still lock (band 15 at ss near 710
       MHz at vhold).
     - row fails
     - The nearest band is kept, and ``band_fail`` is raised only when the count shows the band more
       than 12% off, which with a 32-period window means 5 counts or more.
     - Logic testbench (counts of 27, 28, 36 and 37) and the logic bench's case with the target 8%
       above band 15.
   * - R19
     - From a 2 ns step the slow tail near the filter zero left about 80 ps at ss when the hold
       began, so the hold's mean was mostly tail.
     - row judged wrong
     - Step and length sized at the slowest corner, and the tail left at the hold fitted and
       printed.
     - Loop bench ``tail_ps`` (row ``settle_tail``, at most 10 ps).
   * - R20
     - The CI table counted benches, not CPU, so a fault on a spur row or the spur samples alone
       could exceed the time.
     - project cannot land
     - Budget in CPU minutes under load, benches that measure only what their model run needs,
       faults on short rows.
     - ``doc/ci_time.md``.

After the calibration logic and the model
-----------------------------------------

The tree with the calibration logic and the loop model was read again, with a short pump bench of
the reviewers' own and a clean-clone rerun of the regression. Those cases are R21 to R27, and a
reading of the work planned from them gave R28 to R31.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R21
     - The dummy's replica buffer only sources, so with down steered to vctl and more than 60 units
       of up current the dummy leaves vctl (1.63 V against 1.1 V at ss, code 32).
     - block out of range
     - A buffer that sinks and sources the full DAC current at every code.
     - The buffer has a sink that follows the code's upper bits, a larger output device, matched
       mirror loads and a 10 pF dummy capacitor. The pump part fires up alone and down alone after
       the lock-like firings and prints ``dummy_error_mv``, held at most 20 mV by the project row
       ``dummy_error`` (spur bench, five samples at every corner).
   * - R22
     - The up pair hands over make-before-break, the down pair breaks first and releases late, so a
       lock-like firing nets +3.2, +1.1 and -4.8 fC at code 32 (ff, tt, ss).
     - row fails (``phase_error`` at ss)
     - Both pairs hand over alike; the offset is judged as time.
     - All four steering switches have the same driver (pulled on at once, held at the cascode
       level through a short delay, then let go) and both pairs are lvt. The pump part fires every
       code in both swap states, and ``offset_ps`` is their mean, as the loop sees it. The code
       switches on ndac and pdac are narrow and the delay centres the nominal offset, which is
       +11.6, +19.2 and -18.3 ps at tt, ss and ff (model bench of the clean-clone CI of 0078580),
       and the loop bench's ``phase_error`` is 16.8, 5.0 and 26.7 ps in that run. Every gate
       driver is now a full transmission gate, which mends the late up gate at ss and -40 C, and
       the nominal offset is -9.1, +22.6 and -27.4 ps (model bench of the clean-clone CI of
       0b2db1f). With mismatch the offset spreads by about 50 ps one sigma (steering-pair mismatch
       on the DAC nodes, ``bench/pump_attribution``), so ``pump_offset`` and
       ``static_phase_error`` are listed.
   * - R23
     - The model's firing charges came from firings of up and down apart, so the model and the
       settling run disagreed by 30 to 37% of the step.
     - row fails (``model_agreement``)
     - ``pump_q`` is the net charge of a lock-like firing in each swap state, and the model adds
       half of that state's charge to each firing of a pair.
     - ``bench/pump_fire.cir`` in the pump part, the model's unit tests on ``pump_q`` (both states,
       both orders), and ``model_agreement`` in the loop bench.
   * - R24
     - The settling run was not converged in time step (30 to 40 ps jumps, about 25% less charge a
       firing).
     - rows judged wrong
     - The settling run must agree with a run at a quarter of its largest step and ``xtrtol = 1``.
     - ``make settle-check CORNER=...``. Between a 100 ps and a 25 ps step it gave 14.6 ps per
       period at ss and 11.0 ps at ff, so CI runs the 25 ps step. Against 6.25 ps that step came
       within 0.92 and 6.08 ps per period and 0.35 and 2.89 ps in the hold mean at ss and ff, on the
       pump before its hand-over repair (``doc/failures.md``, loop bench).
   * - R25
     - CI took 84 to 109 minutes, with the loop queued behind the ring and spur runs and the block
       parts repeated 21 times.
     - project cannot land
     - Loop rows first in the locked file, cheaper block parts, benches that measure only what
       their rows read, faults back on short rows.
     - ``doc/ci_time.md``: the clean-clone CI of b11f793 took 39 minutes, 34.5 of them the spec
       check, whose end is the loop's three corners, and 3.4 the faults. The block parts still cost
       more than the 4 CPU minutes aimed at (listed as ``ci_time``).
   * - R26
     - Two ff, -40 C spur samples gave no figure: a lost bit-4 pump register (sample 4) and no tap8
       edge at the sampler in trim mode (sample 5).
     - block fails with mismatch
     - Find and fix both causes in the circuits.
     - Sample 4's lost bit was a jump of the solver (at a 5 ns step, or reltol 0.99e-3, the old
       register holds code 15); the registers now take a clock pair that crosses together, a
       driver on each code bit and longer keepers. Sample 5's missing edge was the measure, which
       searched from inside the time step that holds the pin's crossing; the lines deck now
       searches from two steps earlier. All fifteen spur samples give figures (spur bench).
   * - R27
     - The README's set-up claim, stale figures in several files, and a generated test file that
       called itself hand-written.
     - docs wrong
     - Figures only in the README and datasheet from a named run; generated files with their
       generator.
     - ``tests/cases/model_tt.params`` now comes from ``tests/cases/model_tt.awk`` and says so.
       ``make lock`` and ``make test`` depend on ``make setup``, which installs the packages, and
       ``.ci/run`` calls it.
   * - R28
     - A lock-like firing at every code in use would cost 35 to 50 CPU minutes a block-part run.
     - project cannot land
     - Lock-like firings at a few codes, the rest from the per-leg split.
     - The pump part fires codes 8, 16, 24 and 32 for the split and code 12 as its check, and prints
       ``split_error_fc`` (0.04 to 0.15 fC in hand runs).
   * - R29
     - A converged settling run leaves no room in the loop's budget, and starting with PPM on would
       drop the mode switch.
     - project cannot land
     - The lock detector's count is a register field (8 to 32, 32 after reset), so the settling run
       switches early; its length follows its fitted tail, with a hold of about 20 periods.
     - ``lock_count`` at address 10: logic testbench and logic bench cases; the loop bench prints the
       switch period and each run's CPU minutes.
   * - R30
     - The PFD's extra delay is an RC and the pump's narrowing a current ramp, so the firing that
       reaches vctl runs 1.18 to 3.24 ns over the corners and would fall short of the handover.
     - row at risk
     - The PFD's extra delay tracks the pump's narrowing.
     - The PFD's reset delay is the pump's narrowing cell on a bias output of its own, so the
       firing is 1.43, 1.79 and 1.28 ns at tt, ss and ff (model bench); project row
       ``firing_width``, at least 0.8 ns, on the spur bench's five samples at every corner.
   * - R31
     - The deck that showed R26's lost bit would be retired with the cheaper pump part.
     - fault hidden
     - Keep it as a make target until a circuit change cures it.
     - The long deck, by hand (``signoff sim signoff/pll.toml pump``), holds code 15 at ff samples
       1 to 4 with the repaired registers, so ``make pump-sample4`` is retired. The short register
       check cannot show the old case, because no circuit behaviour lay under it.
   * - R32
     - CI had no room for the rest of the specification: a clean clone of a123f91 took 109 minutes,
       the spec check 681 CPU minutes, with the loop's settling run at 85 CPU minutes (ss) and its
       count run at 34.
     - project cannot land
     - The settling run's largest step goes from 25 to 50 ps, with the step left to the solver's
       error control at xtrtol = 1, and every bench prints its CPU minutes. The model and loop
       benches sweep and fire only the codes that their own runs read. The pump is held off from
       the operating point, and the ff settling run takes reltol = 3e-4 with a 200 ps cap.
     - ``doc/ci_time.md`` from the clean-clone CI of 7f44406 and 1bdd239: 45.6 and 47.3 minutes,
       the spec check 268 and 280 CPU minutes. With the ff settling run at reltol = 3e-4 the CI of
       b3ff875 took 57.3 minutes beside two settle-check runs, and that of 7707c36 49.4 minutes with
       the machine to itself, 257 CPU minutes, and the ff corner's critical path 33.8 CPU minutes;
       the same benches took 65 minutes in the CI of 6adc39a, and 47 minutes in that of 1e2c650 with
       every run off the loop's fit and settling runs at nice 10. ``make
       settle-check`` passes at ss (2.43 ps, 0.18 ps) and ff
       (4.07 ps, 0.59 ps). CI's wall time and the ff tail fit stay listed (``ci_time`` and
       ``settle_tail_ff_fit`` in ``signoff/pending``).
   * - R33
     - The drawn pump does not fire: its pulse-path nets cross the block (21 to 46 fF on cells sized
       for 2 to 3 fF).
     - block fails after extraction
     - A floorplan by the signal path, cells sized for what is drawn.
     - Not built yet (``cp_layout`` in ``signoff/pending``). Every loop bench still simulates the
       pump's schematic.
   * - R34
     - The drawn pump's own row, ``current_match`` of ``cp.toml``, ran only by hand.
     - row not run
     - The static bench of the extracted pump takes the name ``pump`` that the row reads, with five
       samples at every corner.
     - ``signoff run signoff/cp.toml`` in CI: 0.97 % at most over the five tt samples that the
       locked row takes (clean-clone CI of 7f44406), listed because the blocks that drive the pump
       are not drawn yet.
   * - R35
     - ``pump_offset`` spreads about 50 ps one sigma with mismatch, and ``static_phase_error``
       follows it to 102.9 ps at ss sample 1.
     - row fails
     - Listed with four recorded attempts until the whole specification stands.
     - The spur bench's samples, every CI run (``signoff/pending``).
   * - R36
     - The lock plot sampled vctl once a reference period at a point that moves with the slot, a
       7 mV sawtooth that is the sampling.
     - plot misleads
     - vctl is drawn from the settling run's waveform at every time point.
     - ``doc/plots/lock.gp`` (``make lock``, ``make plots``) and the README's plot, redrawn from the
       clean-clone CI of 7f44406.
   * - R37
     - Loop rows read met, though with the extracted pump the loop does not lock at tt and ss; the
       datasheet omitted ``vhold`` and the ref driver behind its phase error.
     - documents mislead
     - Rows and pins corrected.
     - Hand runs (``cp_layout``, ``signoff/pending``).
