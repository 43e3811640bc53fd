# kemble-tiles

kemble-tiles is a tunable continuous-time shaper for detector readout on SKY130. It is the voltage-mode KHN biquad of "Voltage Mode Kerwin-Huelsman-Newcomb Circuit Using CDBAs" (Section 2), built from three CDBAs, six MOSFET-C conductances (Czarnul quads of nfet_01v8_lvt devices) and two grounded cap_mim_m3_1 integrating capacitors, on one 1.3 V supply. A 5-bit resistor-string DAC under a temperature-compensated servo sets the quads' gate voltages, and calibration picks the f0 and Q codes for 500 kHz and Q = 0.707 at each corner. A charge-sensitive amplifier ahead of the shaper and a four-channel tile come next.

Every layout is tiled by Magic Tcl scripts from a few hand-drawn leaf cells, so each matched device is the same drawn finger.

## State

The sizing study (`doc/sizing.md`) chose Vcm = 0.25 V, Vov_b = 0.08 V, L = 4 um and C1 = C2 = 11.16 pF. Its parameter file `sizing/params.tcl` drives the tiler and the schematics. The first signed-off cells are the two Czarnul quads of that choice, each in one common-centroid row with a dummy at each end, inside a p+ ring and an n-well ring. They are clean in DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction.

| Cell | Use | Fingers a device (W = 1 um, L = 4 um) |
|---|---|---|
| quad | G2, G3, G4, G6 | 4 |
| quad_q | G1, G5 | 6 |

The primitives of the layout library are signed off as cells too, at provisional sizes until the CDBA is designed (`doc/primitives.md`, `doc/mimarray.md`).

| Cell | Contents |
|---|---|
| abba_n, abba_p | nfet or pfet pair in ABBA ABBA order, 4 fingers a device |
| mirror_n, mirror_p | nfet or pfet 1:4 mirror, 2 diode and 8 output fingers, interdigitated |
| mimarray | C1 and C2 of 53 cap_mim_m3_1 units and a trim unit each, in columns ABBABABAABAB inside a ring of 46 dummy units |

The CDBA exists as a schematic in two variants, the summer (`cells/cdba_sum.spice`) and the integrator (`cells/cdba_int.spice`), written by `sizing/cdba.tcl` from `sizing/cdba_params.tcl`. `make cdba` runs its benches at the 15 points and writes `sizing/tables/cdba.csv` and the CDBA limits in `sizing/tables/cdba_limits.csv`. `make cdba-loop` calibrates the loop with the transistor CDBAs at the 15 points, runs the noise fallbacks where a point passes the noise limit and three start-up runs (`sizing/tables/cdba_loop.csv`, `cdba_startup.csv`; a design point takes 20 to 45 minutes of a core, and `tclsh sizing/cdba_loop.tcl 8` runs eight workers where `make cdba-loop` runs two), and CI reruns its point at tt, 27 C (`make cdba-loop-check`). Every loop study reads f0 and Q from a second-order fit of the bandpass magnitude over f0/sqrt(2) to sqrt(2) f0, with the peak reading and the phase at f0 beside it (`checks/ac.tcl`, `doc/analysis.md`), and sets the HD3 tone for 100 mV at BP within 0.5% in the transient. On that reading the loop gives 140.3 to 222.4 uVrms at BP and HD3 of -55.9 to -38.1 dBc for 194.5 to 220.6 uA in the three CDBAs, with 8.7 to 11.0 degrees of excess phase at f0, most of it from the summer's G4 loop with its 1 pF plate at Z1, and `tclsh sizing/budget.tcl` puts the shaper at 245.6 uA at most under the tone (`doc/sizing_budget.md`). The loop table also reads the summer's G4 loop (its pole pair and damping at both ends of the f0 control, and the overshoot after a step); without the plate that loop is unstable, so the Y compensation is not in the loop yet (`make g4-attempts`, `sizing/tables/g4_attempts.csv`). `make cdba-powerup` runs the loop's power-up from zero supply in steps of 1 ns or less to 80 us at the 15 points and two RC crossings, and a start with the outputs and Z nodes held at the supply, and the loop comes up at all 18 runs (`sizing/tables/cdba_powerup.csv`, not in CI). Most CDBA limits and the loop's noise, HD3, headroom and excess phase are not met yet, each with a row in `signoff/pending`, and the cell has no layout (`doc/cdba.md`).

The independent hand analysis (`analysis/`, Python with sympy and lcapy) derives D(s) and the three outputs from the CDBA port relations, and `doc/analysis.md` gives its results beside the paper's. The polarity study (`doc/polarity.md`) rebuilds all eight rows of Table 1 in ngspice with ideal elements. Everything else of the plan is listed in `signoff/pending`.

Figures of `quad` at tt, 1.3 V, 27 C on the extracted netlist (`benches/quad.sp` in `signoff run`, and `checks/hand_g.tcl`), with the outputs held at Vcm, Vb 0.08 V above a 0.2 uA replica and Va - Vb = 0.145 V, the calibrated point of the sizing at tt, 27 C:

| Figure | Value |
|---|---|
| conductance G | 35.06 uS |
| hand value uCox (W/L)(Va - Vb), uCox = 242.1 uA/V2 from `benches/kit_nfet.sp` | 35.11 uS |
| common-mode ratio r | 2.30 (hand value 2.30) |
| open-loop HD3, 100 mV peak at 1 kHz | -40.0 dBc |
| open-loop HD2, same tone | -31.8 dBc |

## Setting up

The project needs the sky130A PDK under `$PDK_ROOT`, Magic, Netgen, KLayout, ngspice, tclsh with tcllib, Python 3 with its venv module, and `signoff`, the sign-off command of this machine. The Python packages of `requirements.txt` are installed by make into `build/venv`. Two commands set everything up and run it:

    make        # builds every layout and netlist from source, extracts, runs the project's checks, the CDBA benches and the quad bench
    make test   # builds what the tests need and runs the tcltest suite (tests/all.tcl) and pytest (tests/analysis)

`make analysis` prints the paper's worked sets beside the hand analysis. `make sizing` reruns the sizing study (a few minutes of ngspice) and rewrites the committed tables, the parameter file and the quad schematics.
`signoff run signoff/shaper.toml` signs off what was built. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is a row of `signoff/pending` with its reason. CI (`.ci/run`) runs the tests, the build and the whole sign-off on a clean clone.

The specification is `signoff/shaper.limits.toml`, a locked copy that `make lock` refreshes and that is never edited.

## Layout

| Folder | Contents |
|---|---|
| leaf/ | hand-drawn leaf cells (.mag) with a SPICE netlist beside each |
| tiles/ | Magic Tcl tilers: `quad` (reads `sizing/params.tcl`), `abba` and `mirror` (read `sizing/primitives.tcl`), all three through the row builder `row`; `mimarray` (reads `sizing/mim_params.tcl`); `guard` |
| cells/ | SPICE schematics of the signed-off cells, written by `sizing/cells.tcl`, and of the CDBA, written by `sizing/cdba.tcl` |
| sizing/ | sizing scripts (Tcl), their tables and the generated parameter file |
| benches/ | ngspice decks |
| checks/ | the Tcl layout check, the hand comparison of the quad conductance, the bandpass measurement, the polarity study, the 3% agreement check, the CDBA benches and their hand check |
| analysis/ | the hand analysis in Python (sympy, lcapy), and the complex fit of a response's poles (numpy) |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | sizing notes and the design review table |
| tests/ | tcltest suite, pytest suite (analysis/), cases/ and fixtures/ |

## Leaf cells

| Cell | Contents |
|---|---|
| nfet_finger | one nfet_01v8_lvt finger, W = 1 um, L = 4 um, source left, drain right, gate contacted on top |
| pfet_finger | one pfet_01v8_lvt finger of the same size in its n-well |
| nfet_dummy, pfet_dummy | a finger with gate, source and drain joined in metal 1 |
| guard_ptap | a 0.5 um p+ tap square contacted to metal 1 |
| guard_ntap | a 0.5 um n+ tap square in n-well, contacted to metal 1 |
| strap | a via1 joining a metal 1 column to a metal 2 bus |
| mim_unit | one 10 um x 10 um cap_mim_m3_1 unit with its plate contacts |
| mim_dummy | a mim_unit with both plates tied to the ground net |

The leaf cells and tilers use a finger pitch of 5 um. Tile coordinates are Magic internal units of 5 nm.

## Quad ports

| Port | Layer | Function |
|---|---|---|
| INP, INN | metal 2 | inputs (INN at Vcm in the biquad) |
| XP, XN | metal 2 | outputs into a CDBA's Xp and Xn |
| VA, VB | metal 2 | upper and lower gate controls |
| VSS | metal 1 | p+ ring, substrate and dummies |
| VDD | metal 1 | n-well ring |

M1 runs from INP to XP and M4 from INN to XN with gate VA. M2 runs from INP to XN and M3 from INN to XP with gate VB. Each half of the row holds the fingers of M1, M2, M3 and M4 in turn, the right half mirrors the left, and a dummy closes each end.
