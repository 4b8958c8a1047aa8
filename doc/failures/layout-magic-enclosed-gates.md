# Preamplifier layout: Magic refuses the enclosed gates

The preamplifier core is drawn by layout/lade_preamp.py (`make layout` writes build/gds/lade_preamp.gds). It passes the kit's KLayout deck with no marker and matches the schematic in `signoff extract signoff/lade_preamp.toml lade_preamp`. Magic's full rules leave 92 markers, all inside the two element tiles.

## What is drawn

The core is 1074 um by 316 um. Two rows of device tiles face a channel of met2 tracks, one track a net. Pins reach the tracks on met1 from the lower row and on met3 from the upper one. The capacitor array sits to the right.

| Part | Drawn as |
|---|---|
| Input pair | four tiles in ABBA order, 12 fingers of 20/4 each |
| Fold sinks | upper and lower halves each as four 8/20 tiles in ABBA order |
| Cascodes, mirror, bias | one tile each, lower row |
| Replica currents and level shifts | upper row; parallel 1 nA units as fingers of one tile |
| Element, x side and out side | gate ring around the inner diffusion with the dummy's gate ring in its middle, each in its own n-well (vref, out) |
| init and short logic, gate switches, series switch, plate hold | upper row, minimum tiles |
| Gate reservoirs | single 1 pF MIM tiles in the lower row |
| C_A and C_B | 11 by 11 MIM units, C_B at the centre, 100 C_A units around it, 20 corner units and an outer ring as dummies (169 units in all) |

Every C_A bottom plate is part of one met3 sheet on plate. C_B's bottom plate is an island in that sheet, left on met2 to out, and its top plate is joined to the C_A tops on met4 (x). The dummies have their capm tied to the sheet. The unit pitch is 24.2 um because the kit asks for 1.2 um between bottom plates of different nets. Every MOS tile has taps on three sides, which keeps each diffusion within 15 um of a tap.

Track order matters on two nets. x has the lowest track, next to vss and vref, and the switched lines (init, short, run, the element and dummy gates) have the highest, next to the upper row. With the tracks in pin order, the dummy gate's pin ran beside x's pin across the channel. That put 1.3 fF from gxd to x in the extraction and moved init_step by +0.7 mV at tt. It is now 0.49 fF, most of it inside the element tile.

![Preamplifier core layout](../plots/lade_preamp_layout.png)

The plot is drawn by layout/plot_layout.py from the GDS.

## Magic markers

Magic's drc(full) style was run on the GDS (`drc check` on the top cell), as was the KLayout deck sky130A_mr.drc with front end, back end and grid checks on one thread.

| Rule | Markers | Where |
|---|---|---|
| poly.11, no bends in transistors | 48 | corners of both rings, of the dummies' islands and of their contact holes |
| poly.7, diffusion overhang of a PMOS under 0.25 um | 26 | both rings, at the notch where the gate leaves |
| poly.8, poly overhang of a transistor under 0.13 um | 18 | both rings, at the same notch |

Magic accepts only rectangular gates (rect_only on every transistor type). An enclosed gate is not rectangular by construction, and neither is a dummy gate inside an enclosed diffusion, which must itself enclose something to reach its contact. Drawing the ring as four rectangular gates with field under the corners would clear the ring, with x touching field at four points and W falling to the inner perimeter (14.9 um instead of 19.23 um). The dummies would stay. No waiver exists for a configuration of kind analog, so drc fails for lade_preamp.toml until the element or the dummies change.

## Fix

Neither ring can be drawn in this kit, and cutting a ring into four straight gates does not help either. In a trial cell with four straight gates meeting at the corners of a square inner diffusion, Magic flagged poly.11 at every corner point, because gates that touch at a corner are one bent transistor to it. Pulling them apart needs poly 0.075 um away from the diffusion (poly.4), which leaves trench on the inner diffusion at every corner. A dummy inside the inner diffusion needs trench around its own poly ends as well.

Each device of the element is now two straight fingers in one diffusion with the dummy between them (outer strip, finger, inner strip, dummy, uncontacted strip, finger, outer strip). The inner strip touches trench only at its two ends. The uncontacted strip joins it through the dummy, which is on in use. Magic's full rules and the kit's KLayout deck then leave no marker on the core (`signoff run signoff/lade_preamp.toml`, 2026-12-21), and LVS matches.
