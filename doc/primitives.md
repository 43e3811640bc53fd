# Pairs and mirrors

The CDBA is built from common-centroid pairs and ratioed mirrors, each tiled in one row of the same drawn fingers as the quads (W = 1 um, L = 4 um) with a dummy at each row end, inside the guard rings. The tilers `tiles/abba.tcl` and `tiles/mirror.tcl` share the row builder `tiles/row.tcl` with the quad tiler, which places the fingers of the left half in order and mirrors them into the right half, straps the diffusion columns to metal 2 buses below the row and the gates to buses above it, and wraps the row in the rings.

Around nfets the p+ ring is inner and ties the substrate (VSS), and the n-well ring is outer (VDD). Around pfets an n-well covers the row and an inner n+ ring that ties the body to VDD, and the p+ ring is outer. The dummies are tied to the inner ring.

The sizes are provisional until the CDBA is designed, and are set in the hand-written `sizing/primitives.tcl`. The schematics in `cells/` are written by `sizing/cells.tcl` from the same file.

| Cell | Devices | Row, left to right | Pins |
|---|---|---|---|
| abba_n, abba_p | MA (S to DA, gate GA), MB (S to DB, gate GB), 4 fingers each | D A B B A A B B A D | S, DA, DB, GA, GB, VDD, VSS |
| mirror_n, mirror_p | MA diode (S to G), 2 fingers, MB output (S to OUT, gate G), 8 fingers | D B B A B B B B A B B D | S, OUT, G, VDD, VSS |

A diode finger joins its drain column to its gate contact with a short metal 1 bridge inside the finger's pitch, so the diode needs no bus of its own. The ABBA order repeats for more fingers, and the mirror spreads its diode fingers evenly among the output fingers of each half. Both rows are symmetric about their centre, so the two devices share one centroid.

All four cells are clean in DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction in `signoff run signoff/shaper.toml`.

## Figures

The benches run on the extracted netlists at tt, 1.3 V, 27 C. The pair's drain currents are held equal by a gate loop on GB with the drains at a fixed voltage, and the offset is GB − GA. The mirror is fed 5 uA into its diode, with its output held at the diode's voltage by a follower, and then at a fixed 0.6 V.

| Figure | abba_n | abba_p | Bench |
|---|---|---|---|
| Bias | 5 uA a side, gates at 0.8 V, drains at 1.0 V | 5 uA a side, gates at 0.2 V, drains at 0.3 V | `benches/abba_n.sp`, `abba_p.sp` |
| Systematic offset | 0.000 mV | 0.000 mV | `signoff sim` at tt |
| Offset sigma, 40 samples | 1.93 mV | 2.76 mV | `signoff sim`, seeds 1 to 40 |
| Hand value sqrt(2) Avt / sqrt(W L) | 1.93 mV | 3.85 mV | `tclsh checks/hand_primitives.tcl` |

| Figure | mirror_n | mirror_p |
|---|---|---|
| Ratio, output at the diode voltage | 4.000 | 4.000 |
| Ratio, output at 0.6 V | 3.971 | 3.953 |
| Ratio sigma, 40 samples | 0.061 | 0.041 |
| Hand value, ratio of widths | 8/2 = 4 | 8/2 = 4 |

The pairs' systematic offsets are below 1e-9 mV, because the mirrored row leaves the two devices the same wiring. Every mismatch figure misses the CDBA's targets at this size (0.3 mV sigma of offset, and current gain within 0.5%), as expected for 16 um² of gate a device. These rows are stretch rows in `signoff/shaper.toml` and gate nothing. The CDBA's own design sets the areas (an nfet pair needs about 41 times this area for 0.3 mV).

## Hand comparison

`tclsh checks/hand_primitives.tcl` runs its own 40 samples of each pair bench with the kit's mismatch switched on (seeds 1 to 40) and compares the offset sigma with sqrt(2) Avt / sqrt(W L), where Avt is the kit's VT mismatch coefficient of the device (5.456 mV um for the nfet and 10.89 mV um for the pfet, in the kit's `models_global.spice`) and W L is the device's gate area from the schematic. It passes within 35%, three standard errors of a sigma from 40 samples. It compares the mirror's ratio with the ratio of the schematic's widths within 1%.

The nfet pair agrees within 0.2%. The pfet pair's sigma is 0.72 of the hand value, and 0.73 over 200 samples, so the difference is not sampling noise. A single pfet finger at 5 uA shows a VT sigma of 3.30 mV over 100 samples against 5.45 mV from the coefficient, so the kit's pfet model moves VT by about 0.6 of its mismatch parameter. The cause inside the model was not found. The check still separates a factor of two, but the pfet pair passes with 8% of margin to its tolerance.

`tests/hand_primitives.test` covers the kit coefficient (missing file, absent, garbled and doubled values), the sigma, the tolerance just inside and just past 35% on both sides, unequal pair devices in both orders, a half-width schematic, a mirror schematic with its devices swapped, and real runs of the nfet mirror and pair.
