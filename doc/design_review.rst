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
     - The swap runs in the loop (``swap_pairs_ok`` of the loop bench). The spur bench with five
       seeds, the one-step trim case and the planted fault with swap held at 0 are not built yet
       (model).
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
     - The ring bench prints f and K_vco/f at vctl 1.1 V for the bands nearest 400 and 800 MHz at
       every corner and both temperature ends. The lock point lies at 1.06 to 1.13 V. K_vco/f is
       0.59 to 0.98 per volt, so the 0.6 to 0.95 target is missed at tt -40 C and ff 125 C
       (listed in ``signoff/pending``).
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
       522 to 1107 Ohm (hand runs of the pump bench at ff and ss with nominal passives). The lpf and cp bench with the trim pattern and the
       model's cold start are not built yet.
   * - R8
     - After ``trim_fail``, PR on with only tap 0 firing halves the charge.
     - rows fail in the fallback
     - Code N/2 only while the repeat firing is enabled.
     - The modulator gives code N/2 only while ``pr`` is set (logic testbench). The trim-fail case
       of the logic bench and the model are not built yet.
   * - R9
     - Band search takes 8.4 us, not the 6 us budgeted.
     - margin lost
     - Budget re-made: band search 8.4 us, acquisition 5 us.
     - Not built yet: the model's cold start prints each phase's duration.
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
     - Not built yet: the sampler and ``slot_trim`` (listed in ``signoff/pending``).
   * - S3
     - A ``wide_clr`` driven by the logic can hold the lock detector's input clear for ever.
     - block cannot work
     - ``wide_clr`` removed. ``slots`` copies the latch to a register on each falling edge of
       ``refq`` and then clears it.
     - ``slots`` has no ``wide_clr``. A hand run at tt keeps ``wide`` at 0 with div 1 ns late and
       sets it with div 3 ns late. ``lock_detect`` is not built yet.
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
     - Not built yet: the model.
