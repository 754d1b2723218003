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
