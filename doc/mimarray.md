# MiM array of C1 and C2

The two grounded integrating capacitors C1 and C2 share one common-centroid array of cap_mim_m3_1 units, built by `tiles/mimarray.tcl` from the leaf cells `mim_unit` and `mim_dummy`. Each capacitor has 53 units of 10 um x 10 um and one trim of 10 um x 11.505 um, which together make the 11.157 pF of `sizing/params.tcl` at tt, 27 C.

## Arrangement

The 108 slots of units and trims form 9 rows of 12 columns. Each column holds one capacitor, in the order A B B A B A B A A B A B (A is C1, B is C2). The column indices of A and of B add up to the same sum, so both centroids lie on the vertical axis, and every row holds six slots of each, so the centroids also share their height. No run of one capacitor is longer than two columns.

The trims take the two middle slots of the middle row, C1's in column 6 and C2's in column 7, where they are mirror images of each other. That row is 1.5 um taller than the others to hold the trims. Because a trim is 1.15 units, the capacitance-weighted centroids of C1 and C2 lie 0.03 um apart.

A complete ring of 46 dummy units surrounds the 108 slots, so the grid is 14 by 11 positions at a pitch of 11.5 um by 11.2 um. A dummy is a unit with its top plate joined in metal 4 to its bottom plate's via3 column. The guard ring of `tiles/guard.tcl` (a p+ ring and an n-well ring) closes around the whole array.

- The bottom plates are one metal 3 sheet on VSS, tied to the p+ ring through via2 and via1 on its left and right sides.
- In each column the top plates are chained in metal 4 along their contact strips. One via4 a column takes the chain to a metal 5 strap, which crosses the dummy ring to the C1 bus above the array or the C2 bus below it. No wire of one capacitor crosses a plate of the other.

We contact each top plate with a 1.2 um strip down its middle rather than over the whole plate. Magic's sky130 extraction counts 0.084 fF/um2 for metal 4 over metal 3 even where the capm plate lies between them, and with the whole plate contacted the extracted wiring on each top plate was 0.67 pF (6.0% of C), which the silicon does not have. The strip leaves 0.217 pF.

The leaf `mim_unit` also changed for use in an array. As first drawn it did not abut: at its bounding box the plates of two rows are 0.4 um apart (capm.2a asks for 0.84 um), and metal 3 of another unit must stay 1.34 um from a plate unless it surrounds it (capm.11 in Magic's rules), so rows needed a pitch of 11.55 um or more with a bottom plate each. Its metal 3 now fills an 11.5 um by 11.2 um pitch, so that abutting units form one bottom plate sheet. The x pitch keeps 0.4 um between the via3 column's metal 4 and the next unit's plate (met4.5b).

## Sizing

`sizing/mim.tcl` reads C from `sizing/params.tcl` and the capacitance per area and per edge at tt, 27 C from `sizing/tables/kit.csv`, where `benches/kit_mim.sp` measures them on squares of 10 um and 20 um. It writes `sizing/mim_params.tcl` and the schematic `cells/mimarray.spice`.

The unit count leaves a reserve in the trim: the CDBA's Cz budget of 70 fF and the shortest trim that we draw (10 um x 2 um, 43.6 fF). The extracted Cz of CDBA2 and CDBA3 is later taken off the trims alone (`tclsh sizing/mim.tcl -cz1 PF -cz2 PF`), and the unit count and the array stay as they are. A trim is 10 um wide, so that it sits in a unit column, and its length is rounded to the 5 nm grid.

| Quantity | Value |
|---|---|
| capacitance per area, tt, 27 C | 1.9998 fF/um2 |
| capacitance per edge, tt, 27 C | 0.1517 fF/um |
| unit, 10 um x 10 um | 206.05 fF |
| units a capacitor | 53 |
| trim | 10 um x 11.505 um, 236.60 fF |
| C1 = C2, drawn | 11.1570 pF |

## Ports

| Port | Layer | Function |
|---|---|---|
| C1 | metal 5 | top plates of C1 |
| C2 | metal 5 | top plates of C2 |
| VSS | metal 1 | bottom plates, dummies and p+ ring |
| VDD | metal 1 | n-well ring |

## Figures

The bench `benches/mimarray.sp` drives one top plate with 1 V of AC at 100 kHz while the other top plate is at AC ground, on the extracted netlist.

| Figure | Value | Command |
|---|---|---|
| C1 at tt, 27 C | 11.375 pF | `signoff sim signoff/shaper.toml mimarray` |
| C2 at tt, 27 C | 11.375 pF | same |
| C1/C2 at tt, 27 C | 1.0000 | same |
| C1 = C2 at ss, high RC | 12.891 pF | `signoff sim signoff/shaper.toml mimarray --corner ss_low_supply_high_rc,ff_high_supply_low_rc` |
| C1 = C2 at ff, low RC | 9.963 pF | same |
| extracted wiring, whole cell | 596.4 fF | `signoff run signoff/shaper.toml --only drc,lvs,pex` |
| extracted wiring, each top plate to VSS | 217.0 fF | `build/extracted/mimarray.spice` from `make extract` |
| bounding box | 166.86 um x 136.86 um, 22836 um2 | `signoff run signoff/shaper.toml --only drc,lvs,pex` |

Over 40 mismatch samples (`signoff sim signoff/shaper.toml mimarray`, row `mim_ratio_mc`), C1 and C2 spread by a sigma of 0.6 fF (5.3e-5 of C) and their ratio by 6.5e-5, so 3 sigma about the mean stays within 1 +-0.0002. The kit's coefficient (4.7e-3 over the square root of the plate area in um2) gives 6.4e-5 for 54 units and 9.0e-5 for the ratio, which 40 samples estimate to within about 11% a sigma, so the simulated ratio sits 28% below the hand value. This was not compared in a check.

The rows `mim_c1`, `mim_c2` (11.157 pF +-5%), `mim_ratio` and `mim_ratio_mc` (1 +-0.5%) are stretch rows at tt only, because the kit's MiM corners move C by -13% to +14% and the calibration takes that up.

## Hand comparison

`tclsh checks/hand_mim.tcl` takes the plates of `cells/mimarray.spice` times the capacitance per area of `benches/kit_mim.sp`, plus its edge term, and compares them with the bench on the extracted netlist at tt, 27 C. It also fails any extracted plate whose top is not on C1 or C2 and whose bottom is not on VSS.

| Figure | Bench | Hand | Ratio | Tolerance |
|---|---|---|---|---|
| C1 | 11.3745 pF | 11.1570 pF | 1.0195 | 3% |
| C2 | 11.3746 pF | 11.1570 pF | 1.0195 | 3% |
| C1/C2 | 1.00000 | 1.00000 | 1.0000 | 1% |

The 1.9% over the hand value is the extracted wiring. A factor of 2 fails the 3% on C, and one unit wired to the other capacitor moves the ratio by 3.7% and fails the 1% on the ratio (`tests/hand_mim.test`).

## Checks

- `signoff run signoff/shaper.toml --only drc,lvs,pex` passes the cell with no violation in the kit's KLayout deck and Magic's full rules, and LVS matches its 108 devices after the 46 shorted dummies are dropped. A copy whose dummies had a floating top plate failed LVS.
- `tclsh checks/layout_check.tcl mimarray` confirms the closed guard rings and that every outer position of the unit grid holds a dummy and no position is empty.
- The planted fault `tests/faults/mim_spacing.patch` moves the first row of units 0.5 um towards the bottom row of dummies. `signoff run signoff/shaper.toml --only drc,faults` catches it in DRC (capm.2a, 0.7 um where 0.84 um is the rule).

## Limits

The tiler knows column orders for 8, 12 and 16 columns, so the units and trim of one capacitor must fill whole rows of 4, 6 or 8 slots. A unit count for which none does stops the tiler with an error. The ratio has not yet been run with mismatch samples.
