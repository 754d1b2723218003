# Charge pump layout

The pump `cp` is drawn by one Magic script, `layout/cp.tcl`, which places the kit's own generated
devices (`magic::gencell_makecell` on the `sky130::` procedures) and wires them by coordinates. The
script reads every device, size and net from `analog/cp.spice`, so the layout cannot drift away from
the schematic, and it stops with an error on any element it has no drawing for. It writes the cells
to `build/layout/` and the GDS to `build/gds/cp.gds`.

![cp layout](cp_layout.png)

## Cells

Every cell is a row cell. Its nfets sit in a row on the left and its pfets in one n-well on the right,
with a tap strip below each group. Above the devices runs one metal2 track per net, and every device
terminal rises on its own metal1 column to the track of its net. A track starts at the first column
that uses it and runs to the right edge of the cell, where the spine picks it up. In the DAC cells,
whose copies abut, every track crosses the whole cell. Devices under
0.26 um long or under 1 um wide are drawn as single-finger units side by side (an `m = 4` switch is
four units), and longer devices as fingers of one diffusion whose sources and drains are joined by
metal2 bars across the fingers. Devices taller than 12 um get a second tap strip above them to keep
every diffusion within the 15 um latch-up distance of a tap.

A structure that repeats is drawn once and placed as often as needed.

| cell | contents | placed |
|---|---|---|
| `cp_flop` | group A register | 11 |
| `cp_latch` | group B latch | 4 |
| `cp_code_drive` | code bit driver | 6 |
| `cp_select` | tap select | 4 |
| `cp_narrow` | narrowing cell | 4 |
| `cp_cross` | output crossbar | 2 |
| `cp_merge` | merge of both groups | 2 |
| `cp_late` | release delay of a gate driver | 4 |
| `cp_drive_up_core`, `cp_drive_dn_core` | gate driver without its delay | 2 each |
| `cp_dac_up_switch`, `cp_dac_dn_switch` | code switch and dump of 1 LSB | 63 each |
| `cp_dac_up_source`, `cp_dac_dn_source` | current source of 1 LSB (four 6 um fingers) | 63 each |

The rest of the top cell's own devices (clock splitter, control, steering pairs, mirror references,
biases, replica buffer, code sink and ramp bias) are row cells of their own, cut into rows of at most
150 um.

## Floorplan

The cells stand in two stacks with a spine of metal3 columns between them, one column for every
net that leaves its cell. Left cells reach the spine on metal2. Right cells are mirrored and reach
it on metal4 through a via stack at their edge, so a left and a right track can cross the spine at
the same height. The rows, from the top down:

| rows | left stack | right stack (mirrored) |
|---|---|---|
| 1 | refq clock splitter | off and hold logic, group B enable |
| 2 to 16 | group A registers and group B latches | code drivers (rows 11 to 16) |
| 17 to 21 | group A selects, narrowing cells and crossbar | the same for group B |
| 22 | up merge | down merge |
| 23 to 26 | up drivers, each a delay row and a driver row | down drivers |
| 27 | up steering pair | down steering pair |
| 28 onwards | up DAC switch rows, then up DAC sources | down DAC switch rows, then down DAC sources |
| last | pfet references and the vcp bias, replica buffer and hold switches | nfet references and the vcn bias, native pair, code sink, ramp bias |

The registers and latches all sit on the left, next to the clock splitter, so that rq and rqb take
the spine slots at the left edge and reach every register across a few microns. Inside a register
the clocked pass gates are the last devices of their groups, next to the spine, to keep the clock
tracks short. The DAC switch rows
come before the current sources, which keeps ndac and pdac within a few rows of the steering pairs.

The MIM capacitors form a block of their own below the stacks, the up side's (`xc_vcp`, `xc_vbp`,
`xc_vbt`, `xc_miller`) under the left stack and the down side's (`xc_vcn`, `xc_ibp`, `xc_dummy`,
`xc_vbs`) under the right one. Each net of a capacitor has a metal5 lane between the stacks and the
block. Its spine column drops to the lane, and every column of capacitor units rises to it on
metal4, because the kit's generator joins the units of a column only.

## Mirror symmetry

Group A and the up path are on the left, group B and the down path on the right, so the mirror
maps group A to group B and the up path to the down path at the same time (`fa_up` to `fb_dn`,
`fb_up` to `fa_dn`). The spine keeps the wires mirrored as well. Nets of left cells only fill slots
from the left edge of the spine and nets of right cells only from the right edge, row by row, so the
two cells of a mirrored row get columns at the same distance from their own edge. Shared nets fill
the middle in the same way. The clock and pulse path rows are given their slots first, which puts
them nearest to the cells.

Wiring capacitance from the extraction (`signoff extract signoff/cp.toml cp`, Magic, C only) on
some mirrored pairs:

| left net | fF | right net | fF |
|---|---|---|---|
| `ga_la_sel` | 31.1 | `gb_la_sel` | 30.8 |
| `ga_lb_sel` | 32.0 | `gb_lb_sel` | 33.4 |
| `ga_la_narrow` | 24.6 | `gb_la_narrow` | 24.4 |
| `fa_up` | 20.9 | `fb_dn` | 23.5 |
| `fb_up` | 35.8 | `fa_dn` | 34.4 |
| `up_on` | 38.4 | `dn_on` | 46.3 |
| `gate_up_vctl` | 25.1 | `gate_dn_vctl` | 32.2 |
| `pdac` | 236.3 | `ndac` | 200.2 |
| `rq` | 139.9 | `rqb` | 142.1 |

The identical cells of the two groups agree within about 3 fF, and the rest of the difference
between up and down comes from their drivers, which are different circuits. Note that every one of
these is far above the wire loads that the schematic carried before the layout (2 to 6 fF).

## Schematic changes for LVS

LVS takes no ideal elements, so `analog/cp.spice` was changed in three ways.

- The `cw*` wire loads are gone, because the extracted wiring takes their place.
- The delay caps of `cp_late` are nfets with source and drain on vss (`xcw1` to `xcw3`, w = l =
  0.55 um). Each takes 3.6 fC over a 0 to 1.8 V swing at tt, the average of the 2 fF capacitor it
  replaces. They are the last devices of the subcircuit.
- The kit's MIM generator draws at most 30 um a side, so the large capacitors are arrays of equal
  units with `m`. The area is kept.

| capacitor | before | now |
|---|---|---|
| `xc_vcn`, `xc_vcp` | 90 x 90 um | 30 x 30 um, m = 9 |
| `xc_dummy` | 71 x 71 um | 23.65 x 23.65 um, m = 9 |
| `xc_vbt` | 32 x 32 um | 16 x 16 um, m = 4 |
| `xc_miller` | 28 x 28 um | 14 x 14 um, m = 4 |

## Building and checking

```
make cp-gds                                   # build/gds/cp.gds, a few seconds
signoff extract signoff/cp.toml cp            # build/extracted/cp.spice and the LVS match
signoff run signoff/cp.toml --only drc,lvs    # KLayout deck and Magic's full rules, then LVS
make cp-png                                   # doc/cp_layout.png
```

`make all` builds the GDS too. `signoff/cp.toml` holds the drawn pump with the locked
`cp.limits.toml`. DRC is clean in the kit's KLayout deck and in Magic's full rules, LVS matches
`analog/cp.spice`, and pex passes. Antenna and density rules are not run. The row `current_match`
stays open until a pump bench of the extracted block exists. The benches of `signoff/pll.toml`
simulate the drawn pump once its `cp` cell there names `build/gds/cp.gds` as its layout.

## Area

The outline is 581 x 895 um (0.52 mm²). The two stacks are about 150 um wide each with a 151 um
spine between them and 756 um tall. The capacitor block and its lanes take the lowest 137 um, and
its width sets the outline's. Much of the outline is empty beside the narrow logic rows at the top.
