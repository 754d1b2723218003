# Design failures

Each entry is a fault met while the blocks and the loop were brought up, with its cause and its fix.
Figures come from the schematic runs named in each entry.

## Oscillator

**Standard PMOS too slow at a 1 V ring supply.** A pfet_01v8 at L = 0.3 um has its threshold near
1 V there and barely conducts, so the ring would not run from the regulated supply. The ring now
uses nfet_01v8_lvt at L = 0.3 um and pfet_01v8_lvt at its shortest length, 0.35 um.

**K_vco/f of 1.2 to 2.0 per volt.** The unstarved ring's frequency rose much faster with its supply
than the loop budget allows, worst at ss and -40 C. We starved the falling edge with an NMOS tail
and moved most of the ring current into a fixed source beside the follower, which brought the
figure to 0.59 to 0.98 per volt over the corners (ring bench in the clean-clone CI run, schematic).
It is still 0.98 at tt -40 C and 0.59 at ff 125 C, outside the 0.6 to 0.95 target.

**Bands flat over the lower half of the control range.** The fixed share of the ring current came
from a vdd-referred PMOS mirror and alone set the ring supply until the follower turned on, so every
band was flat from vctl 0.5 V to about 1.0 V (band 0 near 257 MHz at tt -40 C) and lock points sat on
the knee (band 14 at tt -40 C: K_vco/f 0.21 per volt at 0.95 V, 800 MHz near 1.05 V). The range rows
counted the flat part. Three attempts were run by hand with the ring's real loads. The follower alone
gave 1.8 to 1.9 per volt at 1.1 V. A PMOS level shift on the follower gate gave 0.98 to 1.17 per volt
but its shift fell from 0.38 V at -40 C to 0.06 V at 125 C. The kept fix refers every current of the
block to vctl: a native NMOS with an 18 kOhm resistor makes about 50 uA at vctl 1.1 V, and the ring
share (`xmfix`) and the tail bias are copies of it. On the way the reference ran out of headroom at ss
-40 C (K_vco/f 0.52 at 1.2 V) until its diode was widened, 0.35 um mirrors let the share grow at ff
(0.44 per volt at ff 125 C), and band 15 reached only 633 MHz at ss -40 C until the ring devices went
from m = 16 to 13. The ring bench now gives 0.63 to 0.95 per volt at every ratio's lock point at every
corner and temperature end. The follower now carries only 5 to 120 uA at lock, so the ring is close
to current-fed, and noise of the reference current is mirrored about 19 times into the ring.

**The staircase lags the ring.** After a control step the ring's frequency settles with a time
constant of 3.6 ns (tt) to 4.5 ns (ss), so a 6 ns settle left the ring part's points up to 0.6% (tt)
and 1.1% (ss) below the settled curve. The ring part now drops 0.8 V, which the model never reads,
and settles 8 ns (tt, ss) or 6 ns (ff) before its window, which keeps every point within 0.8% of
the old run. A window shorter than two periods of band 0 can hold only one rising edge, so it stays
at two periods.

**Reference current moved with corner.** A reference on a standard PMOS diode left only 0.5 V
across its resistor, so its current swung widely. An lvt diode leaves more headroom.

**Bank too small for the ff cold corner.** With a 42 fF unit, band 0 could not go below 423 MHz
at ff and -40 C. A 56 fF unit brings it to 352 MHz.

**Native follower on a model bin edge.** The oscillator was first tuned in plain ngspice, but the
sign-off runs set `ngbehavior=hsa`, as the kit recommends. The follower (nfet_03v3_nvt) had
L = 0.6 um, exactly the edge between two model bins (0.5 to 0.6 um and 0.6 to 0.908 um). Plain
ngspice takes the short bin there and hsa the long one, which carries 3.3 times less current at
vg 1.2 V and vs 1.0 V (0.30 mA against 0.99 mA at w = 100 um). The ring supply sagged and band 13 at
tt reached only 824 MHz instead of 907 MHz. The follower is now w = 42 um, L = 0.55 um, inside the
short bin where both modes agree, and the fixed current was raised (`xmfix` m = 41) to lower the
supply gain. Every hand run now uses the sign-off start-up settings, and device lengths are kept
off bin edges.

## Slot lines and PFD

**Shared starving devices.** Sharing one pair of starving devices among the odd stages of a line,
and another among the even ones, let a stage that had already switched share charge through its
own switch, and pulses died within two cells. Every stage now has its own starving devices.

**Starving devices at the rails.** With standard-threshold starving devices next to the rails,
the stage current followed the previous stage's slow ramp, so 3.3 ns pulses died by tap 6. The
starving devices moved next to the output and became lvt devices.

**Bias coupling.** Stage edges coupled through the starving devices into the shared bias nodes,
and identical cells differed by 100 ps. About 1.8 pF of MIM on each bias node fixed it.

**Trim step at the carry.** Trim bits scaled by width gave a 3.4 % step at the 31 to 32 carry.
Unit devices in parallel (`m`) give an even step. Note that the kit's `mult` parameter only scales
mismatch and does not multiply the current.

**Tap 0 width.** Tap 0 taken straight off the crossbar's sharp edge was 370 ps wider than the
other taps. An entry stage shaped like the end of a cell matches it.

**Width drift along a line.** The pulse width grows by 46 ps (line A) and 74 ps (line B) from tap 0
to tap 7 at tt (slotline bench), against about 10 ps planned. A larger tap buffer on the last
stage of each cell cut it from about 50 ps a cell, but the balance moves with corner and width.
This one is still open.

**Bench skew.** In the first slotline bench the slots' load on ref delayed it against div, and up
came out 44 ps narrower than dn. The bench now drives ref to slots separately and loads div equally.

**Sampler offset.** A StrongARM latch decides 40 to 110 ps after its clock, and that delay moves
far more over the corners than an inverter's, so the first sampler read -113 ps at tt. Larger
devices gave -56, -91 and -24 ps (tt, ss, ff), two inverters on the tap +17, -5.9 and +31.6 ps,
and undriven drains -38, -59 and -14 ps. One inverter on the minus input, whose delay follows the
latch's decision time, brought it to -3.95, -1.55 and +4.9 ps (sampler bench).

**The slot-line bench never finished.** With the whole pump as the taps' load the bench ran about
1 CPU second a simulated nanosecond and was stopped after 15 minutes. The pump's own select cells
now load the taps, and the delay runs use KLU and 100 ps steps (within 0.17% of 20 ps on the cell
delay). The widths run keeps 50 ps, because 100 ps moved swap_width_diff from 1.9 to 4.7 ps.

**Up narrower than down in the bench.** The first run with the bias block gave 15.4 ps of up/down
width difference after the swap at tt. The slot bias takes about 100 ns to settle after the
operating point, and ref carries the slots' and sampler's gates, so up left the PFD 75 ps narrower
than dn when both came from equal sources. The bench now times from the third period and puts a copy
of that gate load on div (1.3 to 2.9 ps at the three corners).

**Measure windows.** At ss with code 0, taps 6 to 8 were picked from the next period because the
window came from a guessed cell delay, and at ff the first, narrow up pulse entered the width
figure (196.8 ps instead of 2.9 ps). Each tap's edge is now the first after the edge found at the
tap before, and the widths skip the first pulses.

**A redirected let.** `let earlier = timed > 1` in a control block wrote its result to a file named
`1`, because ngspice takes `>` as redirection there, so the model got single-pulse widths. The deck
uses `gt`.

**Trim aimed through the entry.** The sampler took tap 8 on the reference edge itself, so the trim
set ref to tap 8, with the input select, the entry and the output select (about 1.3 ns), to one
period. The cells came out 4.82 to 4.85 ns, and at ss mismatch samples 1, 4 and 5 needed a code
past 63 (spur bench, trim_fail). The sampler is now clocked by tap 0 of the line under trim,
through the same select cell as tap 8 and tap 3 and an x4 driver, and only during trim. The model
takes the clock's delay from the lines run (`sampler_clock`). With this alone samples 1 and 5
trimmed (59/59 and 56/52) and sample 4 still failed.

**Slot bias arrays matched like one unit.** The mirror diode, the base sinks and the binary sinks
of the trim carried `m` without `mult`, so the kit drew each array's mismatch as one 1 by 2 um
device. At ss sample 4 both lines took 40.28 and 40.40 ns from tap 0 to tap 8 even at code 63, and
the lines differed by 3.7% at code 32. With `mult` beside `m` the same sample gives 36.94 and
38.15 ns at code 63 and trims to 60/62, and all five ss and tt spur samples trim (spur bench). The
bias block's output mirrors and the ring's devices had the same slip and now carry `mult` too.

**Open: no edge at the sampler's tap8 pin.** In the same run, at ff mismatch sample 5, the lines
part at code 63 found every tap of both lines in trim mode but no rising edge at the sampler's tap8
pin after line B's tap 8, so the spur sample gives no figure. The cause is not found yet.

**The missing tap8 edge was the measure's.** At ff sample 5 the sampler's tap8 pin rises 68 ps
after line B's tap 8, so both edges cross mid-supply inside one 100 ps time step. The deck searched
for the pin's edge from the tap's own crossing (`td`), and ngspice's `meas ... when` does not see a
crossing in the step that straddles `td` (a two-source deck shows it), so it reported no edge
although the pin had risen. The circuit was right. Both pins are now searched from two steps
before their tap's edge, and that sample's lines run at code 63 gives tap8 at 25.197 ns and tap0
at 0.952 ns from the reference edge (hand run of the clean-clone CI's lines63 deck at ff sample 5).

**The width figure followed the stop time.** `measure widths` counts every whole pulse after
80 ns, and the pulse run stopped at a guessed time with 15% margin, which let a fifth pulse finish
at taps 0 to 3 only. So swap_width_diff depended on the guess (4.23 ps at tt against 3.66 ps now).
The deck now stops itself with ngspice's `stop when` once the fourth pulse has left tap 8, and
cutting the old waveform at the new stop gives the new figure exactly.

**The PFD width depends on the time step.** At tt the lock width reads 4.692 ns at a 50 ps step,
4.698 at 100 ps, 4.702 at 25 ps and 4.700 at 10 ps in the PFD deck, and the tap widths of the lines
deck at 100 ps carry a similar excess of about 15 ps (28 to 35 ps at ss). `t_rst` now comes from
the lines run that gives the tap widths, so the model's tap width less `t_rst` stays consistent
(12 to 32 ps more `t_rst` than the old PFD run).

**No operating point with swap held at a rail.** In the clean-clone CI of 2a8290b the planted
stuck-swap fault (the crossbar's swap register taking ground) made the slot-line bench's first run
at ff stop at its operating point: with KLU, dynamic gmin, true gmin and source stepping all failed,
so that corner gave no figure and the fault did not count as caught, though tt and ss caught it.
Without KLU, true gmin stepping converged, and so did KLU with a 1 TOhm shunt on every node
(`rshunt`), which the bench's own decks now carry. With it the bench catches the fault at every
corner (19.3 to 38.6 ps against at most 10), and on the design it gives swap_width_diff 3.89, 3.31
and 3.69 ps (tt, ss, ff) against 3.66, 3.30 and 4.64 ps before, and trim_step within 0.03 points
(slotline bench, this tree and the clean-clone CI).

**A quote in an awk comment.** An apostrophe in a comment inside the sampler bench's single-quoted
awk program closed the shell quote, so the bench stopped on a syntax error. Comments inside awk
programs must not use apostrophes.

**The PFD's reset delay did not track the narrowing.** The PFD widened its lock pulse with an RC of
`res_high_po` and MIM, while the pump narrows every pulse by T_x, the time that a copy of its bias
current takes to charge a node. The two moved apart over the corners, so the firing that reached
the pump (the lock pulse less T_x) was 2.01, 3.24 and 1.17 ns at tt, ss and ff (model bench,
clean-clone CI of 2a8290b). Shortening the RC to the planned 3.3 to 3.7 ns would have left about
0.2 ns at ss, less than the down switch's handover. The reset delay is now the pump's narrowing cell
on a copy of the pump's ramp bias, fed by a bias output of its own (`ibd`), with 11 mirror units in
place of 18 so that the lock pulse is about 1.55 T_x. Every device of the cell has four units,
because at single size the PFD's own ramp mismatch spread the lock pulse more than the pump's
mismatch spreads T_x. The firing was then 1.45, 1.80 and 1.29 ns (model bench, schematic) and 1.30
to 1.75, 1.68 to 2.12 and 1.12 to 1.51 ns over five mismatch samples (spur bench, schematic, ff
sample 4 without a figure), in hand runs of this change alone, before the pump's repair joined it.
In the clean-clone CI of b11f793 it is 1.05 to 2.12 ns over all fifteen samples. The spur bench prints it as `firing_width_ns` beside the lock pulse
(`pfd_pulse_width_ns`). Note that the new devices move every mismatch draw after the bias block,
so a sample number in the notes above (ff sample 4 or 5, for example) no longer names the same
draw.

## Charge pump

**Unit arrays matched like one unit.** The kit draws one threshold sample for each instance and
scales it by `mult`, so a 128-unit array written with `m` alone mismatched like a single unit (12.7
against 9.3 uA on two draws). Every array now carries `mult` beside `m` (10.9 against 10.7 uA).

**Register states lost at the operating point.** At ff the DC solution fell back to gmin stepping,
which drops node sets, and the code registers came up in states that no clock had written. The pump
bench now writes its codes through the registers on real `refq` edges inside one transient.

**Readings taken before the bias settled.** The DAC's bias node (tens of pF of gates) has a tail
of about 2 us, so the first currents read 1.62% of mismatch where the settled pump gave 1.06%. The
bench waits 8, 6 and 5 us (tt, ss, ff) and reads the firing charge on a 100 ps time grid, because a
free time step moved a firing's charge by up to 4%.

**Dummy branch out of headroom.** The dummy buffer could sink only its 20 uA standing current, so
with down on and the up current steered into the dummy it rose to 1.72 V at vctl 1.3 V (code 32,
tt), and at ss it reached only 1.15 V. Its output devices are three times wider.

**Up delivered more charge than down in the loop.** With the up and down paths drawn alike the pump
matched within 1 to 2.7% statically, but in the loop up gave 13 to 20 fC more than down per firing
at code 32, so the settling runs held 132 ps (tt), 136 ps (ss) and 189 ps (ff) of static error and
every count run failed its charge check. The pump bench, which fires up and down apart, showed only
1 to 4 fC. A bench that fires both together, as the loop does, reproduced it (+12.2, +19.0 and
+10.1 fC). Large pull devices kicked the steering gates past the rails, opposite ways for up and
down, so every firing stepped vcn down and vcp up by about 12 mV with over 100 ns of recovery, and
the down DAC's drain (about 1 pF) refilled only through its switch, so down lost about 100 ps of
current at each edge. Short pull devices, a pfet up pass, a transmission-gate down pass and 16 pF on
vcn and vcp brought it to +3.9 to +6.6 fC at code 32 and +2.0 to +2.9 fC at code 16 (tt, ss, ff,
hand bench with junction areas), with 1.15% static mismatch at tt. The loop runs of the full
sign-off run still show about 5 fC a period (loop bench below). Ruled out on the way: raising vcn, four times the decoupling alone, an
80 uA standing sink in the dummy, weaker or longer off devices (+13 to +26 fC) and a long pfet up
pass (-31.5 fC).

**Cascode bias sagged under firing.** Each firing drew about 100 fC from vcn to charge the down
steering gates, against 4 uA in the vcn diode, so vcn fell from 0.913 to 0.827 V, the down DAC left
saturation and up ran about 3 uA ahead during every firing (tt, code 32, hand bench firing up and
down together at lock width from the real PFD and bias). The sag also followed the firing rate with
a time constant of about 1 us, which fits the slow drift of the settling runs after PPM and PR turn
on. The cascode bias diodes now carry four times the current at the same density (about 54 uW),
which took the net charge of a firing from about +9.6 to +4.9 fC.

**The down dummy stole down current.** At the start of each firing the down dummy switch kept
conducting for about 1.5 ns, about 4.2 fC that never reached vctl. It now has a driver of its own
whose release device is short and strong, which brought tt at code 32 to +1.6 fC. Faster releases
on both down drivers or a stronger down pull-on made it worse (+3.7 to +7.7 fC).

**Open: the down switch's turn-off tail.** The nfet down pass needs most of its gate swing to turn
off, so with its slow release it conducts for 1 to 3 ns after the dummy takes over, and that tail
changes with corner. Its release device stays at l = 1.8 um: at 2.2 um tt came to about 0 but ss
to -6.4 fC. With the two repairs above the net charge of one firing at code 32 is +1.3 to +2.4 fC
(tt), -2.7 to -3.4 fC (ss) and +2.9 to +3.8 fC (ff) over vctl 0.6 to 1.2 V, and at code 16 +0.2 to
+0.5, -1.9 to -2.7 and +1.2 to +1.5 fC (hand bench, reltol 1e-4, schematic). The pump part of the
model's parameters now fires up and down together from the real PFD as in lock
(`bench/pump_fire.cir`), and gives +1.14 fC (tt), -4.95 fC (ss) and +3.26 fC (ff) at code 32, or
+26, -150 and +62 ps as `offset_ps` (hand runs of the pump part, schematic).

**Open: a code register lost its bit.** In the clean-clone CI of 7710e3f, at ff mismatch sample 4
of the spur bench, the pump's bit-4 code register did not hold code 15 through its slot of the pump
part (the deck's register check), and down ran at code 31's current (51.2 against 25.1 uA). The
long static deck still shows it (`make pump-sample4`, which runs samples 1 to 4 and fails only on
sample 4). In that run the dummy's replica buffer swings by 100 to 400 mV around vctl whenever it
takes the up current at codes 14 and 15, and at 493.25 us (code 15, vctl 1.1 V, no `refq` edge) c4
rose from 0 to 1.89 V within 2 ns of such a swing. The new pump part, with a 4 us ramp a code, shows
the same swings (-157 to +212 mV) but its register check passes at that sample, so the short check
does not catch the fault. The buffer's stability and the register's margin are both open.

**The lost bit was a solver jump.** With the register's nodes saved, the long deck at ff sample 4
shows c4, the master's m and mb, and for a moment c5, all change state inside one 1.5 ns step that
followed a 62 ns step (493.25 us, code 15, vctl 1.1 V, no `refq` edge), with no register node
moving before it. The same deck with a 5 ns largest step instead of 2 us keeps c4 within 0.1 mV of
ground and m within 0.1 mV of vdd through the whole code 15 slot, and with `reltol` at 0.99e-3
instead of 1e-3 it holds code 15 at the 2 us step as well. So the circuit kept its code and the
solver landed on the register's other stable state. Note that the dummy buffer still oscillates
there at the fine step (0.94 to 1.26 V at vctl 1.1 V, a period of 290 to 400 ns), which keeps the
step control busy. Two weaknesses of the register were repaired as well. The code bits drove the
DAC switch gates (about 120 fF on bit 4) from the slave's storage node, which the open slave ties
to the master's keeper loop, and rqb was made from rq, so it crossed 111 to 129 ps late (tt). Each
code bit now has a driver of its own, and rq and rqb come from one node through an inverter and a
pass gate, so they cross within 40 ps at tt, ss and ff (hand runs on nominal devices). The long
deck then holds code 15 at ff samples 1 to 4 at its own 2 us step. No short register check can
show the old fault, because no circuit behaviour lies under it, and `make pump-sample4` is retired.

**A write of 1 lost to the master's nfet keeper.** With the clocks crossing together, the pump
part's register check failed at ff sample 1, where bit 3 did not go from 1 to 0 at codes 16 and
32. Within the bench's 1 ns `refq` pulse the master's m rose only to 0.88 V, because its nfet
keeper (w 0.42, l 1) carries about 84 uA at ff and -40 C and held m near the trip point against
the input nand's pfet and the pass gate. The old clocks had hidden this. There rqb rose some 100 ps
after rq fell, which kept the pfet half of the master's pass gate on that much longer, and m
reached 0.95 V and flipped as the pulse ended. The nfet keepers of the flop's master and slave and
of the latch are now 4 um long (about 22 uA), and the same write completes within 0.3 ns of the
pulse's start (hand run of that sample's static deck).

**Added devices moved every mismatch sample.** The kit draws mismatch device by device in netlist
order. With the new clock stages and code drivers placed among the pump's old devices, T_x at ff
sample 1 moved from 2.157 to 2.272 ns and hold_r from 577 to 683 Ohm, although neither the
narrowing nor the hold path had changed (long deck). Placed at the end of the subcircuit they
leave every earlier draw alone (2.158 ns and 577 Ohm).

**Net charge needs tight error control.** At `reltol = 1e-3` the net charge of a lock-like firing
was off by up to 0.8 fC, and without PWL corners near the edges by up to 0.17 fC. The firing run
uses `reltol = 2e-4` with corners every 200 ps from 2 to 14 ns after each edge, which agrees with a
`reltol = 1e-5` run within 0.07 fC at tt.

**Readings at a ramp's turning point.** The static currents now come from slow vctl ramps instead of
5 us dwells. Reading 0.5 V and 1.3 V exactly at the ramps' corners mixed the two slopes' charging
current and put those readings up to 0.26% off. The ramps now turn 50 mV beyond the end levels,
and each level is the mean of the rising and the falling ramp.

**More arrays matched like one unit.** The steering cascodes, the replica switches and the bias
diodes of the pump still had `m` without `mult`; they now carry both.

**A kick when the pump came on.** Releasing `off` mid-period put -53 fC on the filter at the first
count-run period. The release is retimed to the falling `refq`, with group B gated by group A's
run, which brought it to -0.2 fC. A code change also kicked the DAC bias until the leg switches were
moved to the drain side.

**Legs turned off at a code change.** Legs that the code left out were once turned off rather
than steered to the rail. Each change of code moved 0.1 to 2 pC of gate charge on ibp and vbp,
which took about 1 us to recover and moved the pump current and T_x after every code change. The
legs now keep running into dump switches.

**The up gate kicked past vcp.** A native nfet pass turned on by `on` kicked the up steering gate
away from vcp as a firing began and past vcp as it ended. The up pass became a pfet turned on by
`on_n`, and is now a transmission gate whose lvt nfet half, 4 um beside the 10 um pfet, comes
close to cancelling the pfet's kick (see "The up steering switch turned on late at ss and -40 C").

**The dummy buffer could not sink.** The replica buffer's output device only sourced, over a fixed
sink of 60 units (20 uA). With down steered to vctl and more than 60 units of up current (code 16
and above) the dummy left vctl: 1.63 V against vctl 1.1 V at ss, code 32, with pdac at 1.66 V and
no headroom left for the up DAC. A code sink on bits 3 to 5 now follows the DAC current, so the
output device carries from about 10 uA (down alone) to both sinks and a full down current (up
alone). The dummy capacitor is 10 pF, so that a firing of one side moves the dummy by about 10 mV
while the buffer answers. The native input pair has four units a side, because at 6.3 pF and one unit ss
mismatch sample 1 put the dummy 25 mV from vctl, 9 mV of it static offset.

**The two steering pairs handed over differently.** The up pair overlapped make-before-break, while
the down dummy let go within 0.2 ns, before the down vctl gate had risen, and the down vctl gate
was let go through a 0.42/1.8 device whose tail set the net charge and swung with the corner. A
lock-like firing netted +1.07, -4.98 and +3.33 fC at code 32 (tt, ss, ff), an `offset_ps` of
+23.9, -156 and +62 ps. Every steering gate now has the same driver: pulled on at once, held at its
cascode level for a delay of four loaded inverters after its pulse ends, then let go by a short
stack. The down switches are lvt like the up switches, so both pairs conduct at the same point of
their gate swing. The loop bench at ss_125C_1v71 then held 16.8 ps of phase error (tail 6.2 ps,
count run's charge check passed), against 125.8 ps before.

**Released gates left floating.** A first version let the outgoing gate float through the delay.
The pull-on device turning off kicked it 70 to 90 mV towards off, by different amounts for up and
down, and the first lock-like firing of a one-code run netted +3.2, +2.8 and +2.9 fC at code 32
(tt, ss, ff). A small hold device now keeps it at the cascode level until the release starts.

**The overlap sets the balance.** While both switches of a pair conduct, ndac rises and pdac falls
by a few mV, and the two edges do not restore them alike. With 1 fF on each delay stage the
lock-like firing netted -1.8 to -2.7 fC at code 32 and with 8 fF +1.7 to +1.9 fC, the same at all
three corners, because the delay and the switches track. 5 fF gave an `offset_ps` of +16.1, -20.5
and -7.8 ps (tt, ss, ff, pump part by hand, nominal devices, schematic) with the swap held. With
both swap states, the narrow code switches and the drawn pump's schematic (no wire loads) the
balance moved, and the delay's first three stages are now 0.25 um long instead of loaded by
capacitors, which centres the nominal offset over the corners. The delay is a logic delay, so it
tracks the corners, but it should be looked at again on the extracted pump. With the transmission
gate up pass and the lower vcp (below), 0.25 um still centres it, at +10.2, +22.5 and -29.9 ps (tt,
ss, ff), +12.1 ps at ss and -40 C and +38.3 ps at ff and 125 C (pump part, schematic, nominal
devices, commit 98f0f2d). A stage 0.05 um longer moves codes 12 to 32 by about +20 ps and code 8 by
about -4 ps (hand runs of the firings at tt and ff), and ff is at -29 ps at code 8 already, so a
longer delay would not gain.

**Capacitor devices moved the mismatch draws again.** For LVS the drawn pump needs real devices in
place of the delay's ideal capacitors, and three MOS capacitors were added to `cp_late`. That cell
sits in the gate drivers, ahead of the DAC in the netlist, so every DAC draw moved, and
`pump_match` came to 2.005 % at tt sample 3 and 2.17 % at ff sample 3, against at most 1.43 % over
thirteen tt samples before (spur bench of a clean-clone CI of 82de824, stopped once the spur runs had
ended, and `signoff sim signoff/pll.toml pump_part --samples 13` of 7bc1682). The delay now takes
its length from longer stages, with as many devices as before, and the same samples give 1.13 % or
less at tt and ff (pump_part, samples 1 to 3 of 0078580). The pump's margin on `pump_match` is
smaller than its five samples suggest.

**Registers flipped under a loose truncation error.** With `trtol = 20` in the static pump deck, a
single 25 ns step at tt (code 9, vctl near 0.77 V, no edge near) moved code bits 2, 4 and 5 from 0
to 1 at once. At the default `trtol` the same run holds its code. The static deck now keeps the
default, which takes it from about 30 to 52 CPU seconds at ss.

**The pump part held the swap.** On nominal devices `offset_ps` was +16.1, -20.5 and -7.8 ps (tt,
ss, ff), but with mismatch it ran from -164 to +191 ps at tt, -115 to +166 ps at ss and -192 to
+171 ps at ff over seeds 1 to 5 (pump part by hand, schematic, sample headers as signoff writes
them), and later from -102 to +408.5 ps (spur bench of the clean-clone CI of b11f793). At tt seed 3,
code 32, `up_on` was 2.156 ns wide and `dn_on` 1.958 ns before either reached a driver: the two
lines and the pump's two narrowing cells, which sit ahead of the output crossbar, differ in width.
The pump part fired every code in one swap state, up through line A and down through line B, so
that difference counted in full. The loop turns the swap every period or two, and there it reaches
vctl with alternating sign and leaves the static error alone. The pump part now fires each code
once in each swap state, its requests crossed over as the lines' input crossbar does,
`offset_ps` is the mean of the two states and `line_offset_ps` half their difference, and the
model takes each state's charge for the firings made in that state. On the netlists of the
clean-clone CI of 33b0f36 the mean ran from +22 to +191 ps and half the difference from -137 to
+199 ps (the firing deck of e9409e6, run by hand on that run's spur samples).

**Steering mismatch left charge on vctl.** With the line difference out, the offset with mismatch
still ran 30 to 90 ps above the nominal one. The source node of a steering pair (ndac or pdac)
sits lower or higher with the vctl switch on than with the dummy switch on, by the two switches'
threshold mismatch (some 6.5 mV for the up pair and 3.3 mV for the down pair, one sigma, from the
kit's figures). As a firing starts, the node moves to its new level through the vctl switch, and
as it ends it moves back through the dummy switch, so every firing leaves the node's capacitance
times that mismatch on vctl. `bench/pump_attribution` on tt sample 5 of that run gives 1.230 fC at
code 8 as drawn, 0.117 fC with both pairs' mismatch taken out and -0.950 fC with each pair's
switches trading places (+110.8, +12.5 and -85.6 ps), so the share is linear in the mismatch and
both pairs carry it. Most of the node's capacitance was the drains of the code switches, which
were 2 um (nfet) and 4 um (pfet) wide for each LSB of their leg, for a few mV across them. They are
now a quarter of that width, for about 2 and 3 mV at full current.

**PFD left set by the operating point.** In one mismatch sample (tt, sample 5 of the spur bench)
the first lock-like firing at code 8 netted -26 fC, because down had started 5 ns before up. A hand
run of that sample's firing deck, probing the PFD, showed why: the operating point had found the
bias block not yet started (ibd near 0.11 V, inverters at mid-rail), ibd came up only over the first
200 ns, and the clearing pulse at 40 ns found the PFD's reset ramp without a bias, so up and down
stayed high until later. The clearing pulse now comes 200 ns before the first lock-like firing,
and the same sample's pump part gives +3.6 fC at code 8 (hand run of the pump part).

**Open: a code register that cannot be written.** At ff_n40C_1v89 seed 1 with the default
`trtol`, code bit 3 rose 42 ns into the static deck with no `refq` edge near and stayed high
through every later write, so every code with bit 3 low (16 to 23 and 32) fails the register
check and runs at the current of the code with bit 3 set. The same run at `trtol = 20` passes,
and so does the earlier pump. This looks like the same weak register as the lost bit 4 at ff
sample 4. The longer nfet keepers of the registers (above, a write of 1 lost to the keeper) cured it: every spur sample
passes the pump part's register check in the clean-clone CI of b11f793.

**The up steering switch turned on late at ss and -40 C.** At ss, 1.71 V and -40 C every
lock-like firing left about 1.4 ns of down current on vctl, an offset of -1480 ps at code 16
(`signoff sim signoff/pll.toml pump_part --corner ss_125C_1v71 --at temp=-40`, schematic, nominal
devices, `crossings.md`). The up switch's gate reached vcp only through the pfet pass of
`cp_drive_up`, which has little overdrive near vcp when the pfet thresholds are high, so the gate
crept down over some 2 ns of the firing. The up pass is now a full transmission gate like the down
pass, with an nfet half beside `xon` and beside `xhold`. With standard nfet halves of the pfets'
widths the same crossing came to +113 ps, because the down gate then lagged in the same way. It
passes vcn at about 0.93 V, where both halves of a standard transmission gate are near their
thresholds at ss and -40 C, and it took 0.5 ns to reach 90 % of its swing and 1.5 ns to reach 98 %
(hand run of one lock-like firing at code 8). The nfet halves of both drivers are therefore lvt.
Near vcp the lvt half kicks the up gate harder than the pfet of the same width: as the pulse ended,
the gate moved by -19 mV with a 10 um nfet half beside the 10 um `xon` and by -9 mV with a 4 um one
(tt, hand runs of the same firing). The 4 um half also took ff from -41.7 to -29.9 ps. The crossing
now gives +12.1 ps, and the line difference (`line_offset_ps`) went from -119 to +8.5 ps with it.
Note that the four added devices sit ahead of the DAC in the netlist, so every mismatch sample draws
the DAC anew (see "Added devices moved every mismatch sample").

**The up DAC's headroom at ff, 125 C and 1.71 V.** There the up current at code 32 fell to
42.9 uA at vctl 1.3 V against 44.0 uA down, a mismatch of 2.59 % against the 2 % of pump_match
(`signoff sim signoff/pll.toml pump_part --corner ff_n40C_1v89 --at vdd=1.71 --at temp=125`,
schematic, nominal devices). The vcp diode put vcp at 1.19 V and pdac at 1.44 V at vctl 0.5 V. The
short steering switch is a weak cascode, so pdac rose with vctl to 1.52 V at 1.3 V, which left
0.18 V across the up sources (static deck of code 32 on that crossing's netlist). The vcp diode now
has 9 units instead of 12, and the vcn source 6 instead of 8, so vcn keeps its 16 uA. That lowers
vcp by 62 mV and pdac by 40 to 50 mV there. The crossing now gives 1.18 % and an offset of
+38.3 ps. With the transmission-gate drivers the lower vcp alone took that offset from +66 to
+31 ps (hand runs of the firings), so the offset shared the cause. The lower pdac also takes the
mismatch at the three corners from about 1 % to 0.34 to 0.52 %.

## Pump layout

**MIM arrays placed off their spot.** Magic places a cell by its fixed outline, and the kit's MIM
generator sets that outline to the last unit of an array only, so the capacitor arrays landed away
from their lanes. The script now takes a cell's anchor from its fixed outline.

**MIM units left open.** The generator joins the units of one column only, so LVS found the other
columns unconnected. Every column now has its own metal4 strap to the net's metal5 lane.

**A stale top cell.** Magic loaded the previous run's `cp.mag` from `build/layout`, and the script
drew over it. The script now empties its output folder first.

**Metal3 notches and small areas at the via stacks.** The spine columns are 0.4 um wide and the right
side's via stacks have a metal3 pad.

**Latch-up distance on tall pfets.** The 16 um steering and DAC pfets had diffusion beyond 15 um of
a tap (LU.3). Devices taller than 12 um get a second tap strip above them.

**An n-well gap between abutted DAC cells.** Abutted DAC cells left 0.2 um between their n-wells
(nwell.2a). A DAC cell now ends at its n-well's edge.

**Drawn clocks six times slower.** The refq clock splitter was sized for 6 fF of wire on rq and rqb,
and the drawn pump put 140 fF on each, 47 fF of it between the two clocks, which swing in
opposite directions. rq rose in 772 ps instead of 110 ps at tt (testbench of `cp` alone, extracted).
The register clock tracks and the spine columns of rq and rqb now have a free pitch on either side,
which leaves 121 fF with 29 fF between them, and the splitter is four to ten times wider in equal
units, with the same device count and order. The edges at the registers are now as fast as on the
schematic with 6 fF at every corner (`layout.md`).

**Drawn registers lost their writes at ss.** On the extracted pump the static pump bench failed the
register check at ss_125C_1v71 in three of five mismatch samples (`signoff sim signoff/cp.toml
pump`), with bits 0, 1 and 3 keeping their old state at codes 10 to 32. Saving the register's nodes
in a copy of the sample 2 deck showed why. The drawn register carries 14 and 15 fF on m and mb (5 fF
between them) and 42 fF on q, whose track crosses the spine to the code driver. Within the 1 ns
`refq` pulse the master's minimum pass gate brought m only to 1.37 V, so its minimum inverter had
not yet pulled mb down when the slave opened. q then shared its 42 fF of the old state with mb, and
m and mb hung near 1 V for some 4 ns until the master fell back. Hand runs of samples 1 to 5 with
fewer codes and shorter settling lost bits at samples 2 and 4. The master's pass gate is now twice
as wide and its inverter and the slave's inverter are `cp_inv2`, with the device count and order
unchanged. In the same hand run mb is at 0.14 V when the slave opens and q follows within 1.5 ns.
Every sample now passes the register check of the same bench on the extracted pump.

| corner | mismatch_pct, samples 1 to 5 |
|---|---|
| tt | 1.22, 0.87, 1.23, 1.31, 1.81 |
| ss_125C_1v71 | 1.50, 0.85, 1.42, 1.18, 2.03 |
| ff_n40C_1v89 | 1.24, 0.93, 1.19, 1.42, 1.82 |

**Open: up against down at ss sample 5 of the extracted pump.** With the registers mended, sample 5
at ss_125C_1v71 reads mismatch_pct 2.03 (code 32, vctl 1.3 V) against the limit of 2 (table above,
`signoff sim signoff/cp.toml pump --corner C`, extracted layout). Down exceeds up at every code of
that sample and most at vctl 1.3 V, where the up DAC has the least headroom. Note that the samples
of the extracted pump cannot be compared across drawings. Magic lists the devices in an order of its
own, the register change alone reordered all but 31 of the 1785, and the kit draws mismatch in
netlist order, so sample 5 here is a different draw than before.

**Open: the drawn pulse path is three times slower.** On the extracted pump the lock-like firings of
the pump part never reached `up_on` (`signoff sim signoff/pll.toml pump_part --corner tt` with the
layout key, "a lock-like firing at code 8 was not found", and the same at ss). The select, narrowing,
crossbar and merge cells were sized for 2 to 3 fF of wire and carry 21 to 46 fF on their outputs,
and the narrowing ramp's node late_n carries 7 fF of wire against some 5 fF of devices. The ramp then
reached only 0.63 V within the 4.25 ns tap, so the narrowed pulse never began. A hand run of that
deck's first firing, with the ramp bias raised to 76 units (`xrt_src`) so that the pulse does
begin, shows every stage slower than on the schematic: tap to sel_n falling 545 against 125 ps,
narrow to fa_up 160 against 43 ps, fa_up to up_on 810 against 273 ps, and the falling edges alike.
The ramp bias alone restores T_x only at some 90 units (about five times the bias current), so the
four cells' output stages must be sized for the drawn loads first. Note that the PFD's reset delay is
the pump's narrowing cell four times over on a schematic bias of its own (`pfd_ramp`), so a ramp
resized for the 7 fF of drawn wire on late_n must keep its T_x on the schematic too, or the lock
pulse stops following T_x.
With the extracted pump in place of `analog/cp.spice` the loop does not lock at tt and ss: in hand
runs of the whole macro at N = 32, started in lock with div 0.5 ns late, the phase error grew in every
reference period (417 to 2001 ps in eleven periods at tt), and on pll_core with vctl held the pump's
charge per period did not change with phase (a gain below 0.01 uA, against some 42 uA).

**DAC drain nodes of 170 fF.** The 1 LSB switch cells stood in rows of 16 below the steering pair, and
the track of ndac or pdac crossed all seven rows, 169 and 175 fF. With the leg of bit 3 that is
on at code 8, 258 fF moved with the steering pair's source node, which scales the offset that the
pair's mismatch leaves. Each bit's code switch and dump are now one diffusion beside the steering
pair in a row of their own, and the DAC sources drop their sources onto the tap and lift their
drains straight into the lowest track. ndac and pdac are 43 and 49 fF, and 107 and 119 fF move with
them at code 8 (`signoff extract signoff/cp.toml cp`, capacitance only).

## Dividers

**Swapped flop outputs.** The first counter draft had the true and complement outputs of its
flip-flops crossed. It was found by reading the netlist before any run.

**Differential swing measure.** `meas pp v(outp,outn)` found no vector. The bench forms the
difference with `let` first.

## Logic in the loop

**ivlng reverses the vector order.** ngspice's Icarus bridge takes the first node of a `d_cosim`
list as the most significant bit, so at first ref arrived as M[4] and every output stayed at 0.
`bench/logic.cir` lists both vectors from the top bit down.

**Double clocking on slow edges.** adc_bridge gives an unknown while its input is between the
thresholds, and Verilog counts 0 to x to 1 as two rising edges, so the LFSR stepped twice a period
with 2 ns reference edges. `cosim_top` reads an unknown input as 0.

**A co-simulation runs once.** The first loop deck ran a short transient to find the divider's
phase and then the main one in the same ngspice session. ivlng refuses a second run ("This VVP
simulation has already run"). The phase run is now a separate ngspice process.

## The loop run

**The whole transistor loop is too slow for 5 us.** At tt the loop deck of about 1400 transistors
took 72 s for 40 ns (with KLU and `xtrtol=7`), so 5 us would take about 2.5 hours. XSPICE also
forces `trtol=1` whenever an A device is present, which costs another 30 %; `set xtrtol=7` restores
the default. The loop bench therefore uses the specification's two-run form.

**Unknown logic outputs at power-up.** The first count runs started with vctl at 1.58 V instead of
the preset 1.09 V at ss, and the loop spent the fourteen periods re-acquiring from 17 ns of phase
error. The logic's reset was low from time zero, so its asynchronous reset never saw an edge and
every output stayed unknown until the reference started. The bridges drive an unknown as mid-rail,
and the pump read mid-rail codes and ran at start-up. The bench now gives a power-on reset pulse
that falls after time zero, which clears the outputs within 1 ns.

**Logic events stepped back over.** At ss the settling run logged "time reversal in Icarus Shim
VPI" five times, each just after a reference edge, and the bench stopped on the word "Error". When
ngspice rejects a time step after the co-simulated logic has already advanced, Icarus cannot go
back, so the logic's event stands up to one rejected step early (12 ps at most in that run). The
loop bench now counts these events, prints `cosim_reversals` and `cosim_reversal_max_ps`, and fails
when one exceeds 50 ps.

## Calibration logic

**A band that could still lock raised band_fail.** A window of 32 periods counts a band that runs x
div periods in it as floor(x) or ceil(x), so a count only bounds the band within one count either
side. The first band search failed at a count of 28, which a band 9.4% off can give, and the ss case
of band 15 near 710 MHz at vhold (about 28.4 counts) would have failed with a lockable span. It now
fails only at 5 counts or more from 32.

**Counting began before vctl had settled.** From a cold start Cz charges through R and the hold path
with a time constant near 0.9 us, and the model's cold start showed vctl still 48.5 mV below vhold
when the first window opened 1 us after hold. Band search now waits 100 periods (4 us), and the model
gives 1.9 mV at the first window (test parameter set). The logic testbench had modelled hold with a
5-period time constant, which hid it. It now uses 23 periods.

**A lock count written before enable moved the cold start.** The model first wrote the lock
count register before the control register, which added one idle period, moved the divider's phase
at enable and changed the cold start (`acquire_us` 0.68 against 1.2 at tt). The count is now written
on the edge after enable, while calibration still has hundreds of periods to run.

**Icarus and the clamp.** The lock count's clamp written in `always_comb` made iverilog print
"sorry: constant selects in always_* processes". It is a continuous assignment now.

**Testbench crash in Icarus.** vvp stopped at start-up (`IX_GETV_S`) on unpacked arrays inside
automatic tasks. Packed vectors avoid it.

**Reset synchroniser of the div domain.** Verilator read the two-bit synchroniser as both
synchronous and asynchronous. It is now two named flops.

**Lock detector sum.** The first two-bit sum of the last four `wide` samples wrapped to 0 at four
hits. It was widened to three bits before any run.

## Loop model

**Start-up hang.** Verilator starts every flop at 0, so before the first reference edge the logic
drove m = 0 and the model's divider threshold never advanced (52 s for a 9 us cold start). The model
now clocks the reset synchroniser before asserting reset and refuses m = 0.

**Divider edges.** After a falling edge of div the next fall was placed a whole N later instead of
N/2. It was found by reading the code, before any figure was taken.

**Step response started off.** The step mode started 2.28 ns off instead of 2 ns, because pulses
already inside the lines fired after the pump was released. The step now clears the PFD and the
lines first.

**Spur run without lock.** The spur mode waited for 100 ps of phase error, which the loop with PPM
off does not reach (about 100 ps off in a mixed tt set). It now waits for the lock detector and
20 us more.

**Mismatch samples refused.** With mismatch the trim's top bit departs from the lower bits, and
code 32 of line B lay 2.2 to 2.7% off the rails' form in three of the fifteen spur samples, so the
model stopped on a check meant for garbled files. The model interpolates between measured codes
anyway, so the check now refuses only departures over 5%.

**Pump released a period early.** Compared with the tt settling run from the same 0.364 ns step, the
model corrected one period sooner and its error grew by 0.1 ns a period before that. The model let
`off` and `hold` act at the logic's edge, where the pump takes them on the falling `refq`, and it
started at the fitted oscillator's 800 MHz voltage, where its own band 14 gives 798.6 MHz. The model
now registers the pump's run with group A, and the step mode can start at its own lock voltage. The
largest difference over the 36 periods before PPM turns on fell from 0.59 ns to 0.062 ns (17% of
the step; tt block parameters of the model bench, settling run of the loop bench).

## Loop bench

**Co-simulation hang.** ngspice's Icarus bridge hangs at time zero when a `d_cosim` instance has
more than 32 output bits (19 in and 32 out run, 19 in and 33 out hang), and a second instance in one
deck crashes it. The wrapper of `pll_logic` gives 32 bits, without M and the failure flags, and the
loop bench checks the image's vector widths before it starts.

**Count run started short.** The count run started 0.23 to 0.26 ns from the divider instead of
0.5 ns, because the reference's 200 ps ramp and its two driver inverters take that long to reach the
PFD. The source now starts 0.75 ns ahead, and `measure count` checks the start within 0.1 ns.

**The old correction check passed a bad pump.** The count run's charge check (net charge into the
filter in each period, 0.5 to 2 times I_cp times the error) failed every count run of the
redesigned pump, where the old rule, a 20% shrink of the error, would have passed one of them.

**PFD width lost on mismatch samples.** The PFD run that gives the model `t_rst` timed the first
pulse after the first edges. In four of the fifteen spur samples the PFD came out of the operating
point with up or dn already high, so that pulse had no rising edge and the bench stopped. The run
now lasts 55 ns and times the second pair of edges, after the first reset has cleared the state.

**The loop started last.** `signoff` queues its runs in the order of the rows, those of the locked
limits first, so the loop's three corners waited behind the ring, spur and model runs whatever
the order of the benches in `pll.toml`. In one full run the loop started about 30 minutes in and
ended the run. The locked limits now open with the loop rows, so its corners start first.

**Count runs showed the pump's offset.** With the repaired pump every count run gave about 4.5 to
5 fC a period more net charge than I_cp times the error (tt, ss and ff). At ss, at 119 ps of error
that is 2.3 times the expected charge, beyond the check's bound of 2, and the settling runs ended
their 4 us with 153 ps (tt) and 219 ps (ss) of slow tail still left. Before PPM and PR turn on
the settling runs sit near -155 ps (tt) and -173 ps (ss), where the error's charge cancels the
offset, and after they turn on the error drifts back toward zero too slowly for the hold. After the
pump's cascode-bias and down-dummy repairs (charge pump) every count run passes its check (charge
ratios 0.82 to 1.39) and the tail left at the hold is 0.007 ps (tt), 0.69 ps (ss) and 50.9 ps (ff),
but the settling run at ss holds 135 ps from the offset of the opposite sign that remains there
(clean-clone CI of 7710e3f).

**A pump run of one code.** To save time the loop bench once asked the pump bench for code 32
alone. With a single code the deck's read-back of the code registers could not evaluate its
measure window (`bit_low ... cannot evaluate right hand side of from=`), so every loop run of a
clean-clone CI run stopped on `ERROR pump: bench failed`. The loop bench takes every code again,
as in the runs that had passed. The cause was ngspice itself: it takes a vector of length one as a
scalar and refuses to index it, so a run of one code now gets a spare element in its read-back
vectors. The loop bench still runs every code, because the model's step needs them all.

**Settling run not converged in time step.** The settling run used `xtrtol = 7` and a 100 ps
largest step to keep its cost down. Hand runs at ff against `xtrtol = 1`, or a 25 ps largest step,
showed 30 to 40 ps jumps from period to period, an acquisition plateau near -100 ps instead of
-145 ps, and about 25% less charge on the filter for the same error. Ruled out for speed on the way,
at ff over 0.4 us: `bypass = 1` (the first divider edge 42 ps late), a 1 ns or 200 ps largest step,
`abstol = 1e-10`, gear integration, `vntol = 1e-4` and `rshunt = 1e12`. Each time point costs about
7.4 ms for 7680 equations and about 2650 transistors, 80% of it device evaluation.

`make settle-check` then compared runs at `xtrtol = 1` with lock count 8 and a 20-period hold.
Between a 100 ps and a 25 ps step the period errors differed by up to 14.6 ps at ss (a steady
offset of 5 to 15 ps from the first firings on, 5.9 ps in the hold mean) and 11.0 ps at ff (a
scatter with no offset, 0.42 ps in the hold mean), against 10 and 5 ps. A 50 ps step came within
6.85 ps and 0.73 ps of the 25 ps run at ss, but up to 19.8 ps off at ff, where the first large
firing landed at 175, 196 and 186 ps for 100, 50 and 25 ps, which looks more like sensitivity to
where events fall than like truncation. At ss the 25 ps run agrees with a 12.5 ps run within
0.98 ps over the first 1.2 us. The bench now runs the 25 ps step at `xtrtol = 1`, about 1.5 times
the cost of the 100 ps step. Its check against 6.25 ps then passed at both corners (`make
settle-check` on commit e334a0a, before the pump's hand-over repair, ff at 2.5 us): the period errors
differed by at most 0.92 ps at ss and 6.08 ps at ff, the hold means by 0.35 and 2.89 ps. The 6.25 ps
runs took 129 and 123 CPU minutes. The check was not repeated on the repaired pump.

**Tail fit of a short run.** Cut from 3.0 to 2.5 us at ff, the settling run of the old pump fitted
its tail with a 0.85 us time constant instead of 0.55 us and left 11.9 ps at the hold (the same run
at a 6.25 ps step fitted 5.3 ps), because the short window cannot tell the tail from its end level.
With the repaired pump the switch moves the error far less, and the 2.5 us run at ff leaves 4.0 ps
(loop bench of the clean-clone CI of b11f793, schematic).

**Tail fitted across the switch.** Fitted from five periods after PPM and PR turn on, the tail fit
took the switch's own transient, which peaks about four periods later, for the slow tail (24.9 ps
with a 1.55 us time constant at ss). The fit now starts ten periods after the switch (5.8 ps).

**Late group B slot counted outside.** At ss the last slot of group B fires after the next
reference edge, and the measure timed it from that edge, so five firings fell outside slots 0 to 3
(`slots_b = 3`). Each firing is now timed from the reference edge whose PFD pulse made it, 20 ns
earlier in that case, and a unit test covers a firing 2.5 ns past the next edge.

**Settling run too slow for CI.** At a 25 ps largest step the settling run cost 85 CPU minutes at ss
in the clean-clone CI of a123f91, the loop's critical path. Hand runs of its first 0.5 us at ss (the
bench's own deck, with only the step settings changed) showed where the steps go. Capped at 25 ps it
took 66624 iterations, and the phase error of every period moved by at most 3.8 ps with a cap of 50,
100 or 200 ps at xtrtol = 1 (45225, 40560 and 42183 iterations), because the solver's error control
holds most steps near 50 ps there. xtrtol = 2 with a 100 ps cap (31380 iterations) moved periods by
up to 11.4 ps, xtrtol = 7 by up to 36 ps, the gear method by up to 6.8 ps at higher cost, and
device bypass by up to 13.6 ps, so none of those was taken. Over the whole run a 100 ps cap then
failed `make settle-check`: against a quarter of both steps its periods drifted by up to 12.8 ps at
ss and 44.2 ps at ff, and its hold mean by 1.2 and 9.3 ps. The bench now caps the step at 50 ps.
On the tree of da4c946 that passed `make settle-check` at ss (periods within 2.83 ps and hold means
within 0.35 ps of a 12.5 ps cap, 22.8 against 57.9 CPU minutes) but not at ff, where periods differed
by up to 28.4 ps and the hold means by 6.0 ps (27.6 against 33.6 ps), 25.3 against 65.8 CPU minutes.
At ff the two runs part already in acquisition, before PPM turns on (20.6 ps at period 5, the
50 ps run ahead), and the difference shrinks only about in proportion to the cap (44.2, then
28.4 ps), as if an edge were placed to within a step rather than solved. Hand runs of the first
0.26 us at ff (the bench's deck with only the settings named changed, tree of 54673f0) point at the
solver's tolerance rather than the step. With a 25 ps first step, a 12.5 ps cap and a 50 ps cap
differ by at most 6.8 ps over the first six periods, where the check's reference, whose first step
is 6.25 ps, differs from the 50 ps run by 20.6 ps, so the first step alone moves that reference by
some 14 ps. At `reltol = 1e-4`, in place of the 1e-3 that `signoff/pll.toml` sets, even the first
period moved by 49 ps, before any firing. That was read at the time as the floor that `reltol =
1e-3` leaves on vctl, but it was the pump running before the logic's reset (below), which the
first step and the tolerance both moved. The check stays listed in `signoff/pending`.

**Loop part minutes were elapsed time.** The loop bench prints each run's `*_cpu_min` from ngspice's
"Total analysis time", which on this build follows elapsed time: under load the ff settling run of
the clean-clone CI of 1bdd239 printed 36.3 minutes where its process used 27.5 minutes of CPU. Read
as CPU, it put the loop corners over their 35 CPU minutes when by process time they took at most
29.4. Every bench now also keeps each process's user and system time (`cpu.bench`, and `cpu_min`
from it), which `doc/ci_time.md` uses, and the loop's part lines (`settle_cpu_min` and the rest)
now print that process time too.

**The pump ran before the logic's reset.** d_cosim's outputs are 0 at the operating point and until
the logic first drives them, so `off` sat low there and the pump ran from whatever state its
registers took in the operating point, which at ff followed the solver's tolerance. At `reltol =
1e-3` the four crossbar outputs sat low and nothing fired, at `1e-4` all four sat high, the pump
fired at once and vctl moved by up to 7 mV before the reset at 1 ns took `off` high. That moved
every acquisition period by some 49 ps between the two tolerances. The co-simulation wrapper now brings `off` out
inverted and high unless the logic drives it low, and the deck's driver inverts it back, so the
pump starts off as it does behind the logic's reset on silicon. Hand runs of the first 6 ns at ff
then hold vctl within 0.1 uV at both tolerances, and the first three periods agree within 0.6 ps.

**Firings at ff under reltol = 1e-3.** With the pump held off at the start, `make settle-check` at
ss passed (periods within 2.43 ps and hold means within 0.18 ps, 25.9 against 71.6 CPU minutes,
tree of 4b899b9), but at ff the 50 ps run still parted from its 12.5 ps reference by up to 25.3 ps
(at 1.738 us) and 5.9 ps in the hold mean, and its period errors scattered by some 15 ps from
period to period once PPM ran, where the reference's moved smoothly. Its tail fit read that
scatter as 22.2 ps of tail against 2.6 ps in the reference, so `settle_tail` failed at ff in the
CI of that tree. Hand runs of the first 0.6 us at ff (15 periods, the bench's deck with only the
settings named changed) against the same 12.5 ps reference (830 CPU s) place it in the first large
firings after the pump is released, where one firing moves vctl by 23 mV within half a nanosecond
and a 50 ps run at 1e-3 lands 21 ps off in period 5. The tolerance matters more there than the cap.

| largest step | reltol | largest period difference (ps) | CPU against 50 ps at 1e-3 |
|---|---|---|---|
| 50 ps | 1e-3 | 21.0 | 1 |
| 100 ps | 1e-3 | 17.5 | 1.01 |
| 25 ps | 1e-3 | 6.0 | 1.49 |
| 100 ps | 5e-4 | 9.0 | 1.19 |
| 200 ps | 5e-4 | 7.0 | 1.27 |
| 50 ps | 3e-4 | 4.7 | 1.62 |
| 100 ps | 3e-4 | 1.8 | 1.64 |
| 200 ps | 3e-4 | 2.6 | 1.36 |
| 100 ps | 2e-4 | 1.4 | 1.84 |
| 100 ps | 1e-4 | 1.6 | 2.21 |

The runs shared the machine four or five at a time, and each ratio is taken against the 50 ps run
of its own batch. The ff settling run now takes `reltol = 3e-4` with a 200 ps cap. Cut to 2.5 us
at that accuracy, it passed `make settle-check` (periods within 4.07 ps, hold means within
0.59 ps, tree of b3ff875), but the two runs fitted their tails with time constants of 0.65 and
0.97 us and read 5.2 and 10.6 ps, the short window's old trouble (above). At 2.9 us the ff run
would cost some 39 CPU minutes under the load of a whole run and put CI past 60 minutes, so it
stays at 2.5 us and the spread of its tail fit is listed in `signoff/pending`.

**CI past 60 minutes on a slower machine.** The clean-clone CI of 6adc39a took 65 minutes on the
benches that took 49.4 in that of 7707c36. Every run took 1.3 to 1.5 times the CPU time, and the
settling runs shared the cores with the spur and model benches' runs: the ff settling run took 53.0
wall minutes for 43.9 CPU minutes. Every ngspice run off the loop's oscillator fit and settling runs
now runs at nice 10 (`bench/run`), so each settling run holds a core. The CI of 1e2c650 took 47
minutes, with its ff settling run at 38.1 wall minutes for 38.0 CPU minutes and every figure the same
(`doc/ci_time.md`).

**Configurations side by side ran out of memory.** To start the loop's corners five minutes
earlier, `make test` once ran `signoff/cp.toml` beside `signoff/pll.toml`. A pump run on the
extracted pump holds 1.8 GB, and with eight of them beside the loop's corners, the spur runs and
two settle-check references the kernel killed one (tt sample 4) in the CI of 4b899b9, which failed
`current_match`. The configurations run one after the other again.
