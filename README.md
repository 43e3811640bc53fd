# kemble-tiles

kemble-tiles is a tunable continuous-time shaper for detector readout on SKY130. It is the voltage-mode KHN biquad of "Voltage Mode Kerwin-Huelsman-Newcomb Circuit Using CDBAs" (Section 2), built from three CDBAs, six MOSFET-C conductances (Czarnul quads of nfet_01v8_lvt devices) and two grounded cap_mim_m3_1 integrating capacitors, on one 1.3 V supply. A 5-bit resistor-string DAC under a temperature-compensated servo sets the quads' gate voltages, and calibration picks the f0 and Q codes for 500 kHz and Q = 0.707 at each corner. A charge-sensitive amplifier ahead of the shaper and a four-channel tile come next.

Every layout is tiled by Magic Tcl scripts from a few hand-drawn leaf cells, so each matched device is the same drawn finger.

## State

The first signed-off cell is the Czarnul quad, W = 2 um and L = 4 um per device, in one common-centroid row with a dummy at each end, inside a p+ ring and an n-well ring. It is clean in DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction. Everything else of the plan is listed in `signoff/pending`.

Quad figures at tt, 1.3 V, 27 C on the extracted netlist (`benches/quad.sp`, outputs held at Vcm = 0.25 V, Vb 0.10 V above a 0.2 uA replica, Va - Vb = 0.16 V):

| Figure | Value |
|---|---|
| conductance G | 19.66 uS |
| hand value uCox (W/L)(Va - Vb), uCox = 246.1 uA/V2 from `benches/kit_nfet.sp` | 19.69 uS |
| common-mode ratio r | 2.39 |
| open-loop HD3, 100 mV peak at 1 kHz | -41.6 dBc |
| open-loop HD2, same tone | -36.1 dBc |

## Setting up

The project needs the sky130A PDK under `$PDK_ROOT`, Magic, Netgen, KLayout, ngspice, tclsh with tcllib, and `signoff`, the sign-off command of this machine. Two commands set everything up and run it:

    make        # builds every layout and netlist from source, extracts, runs the project's checks and the quad bench
    make test   # builds what the tests need and runs the tcltest suite (tests/all.tcl)

`signoff run signoff/shaper.toml` signs off what was built. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is a row of `signoff/pending` with its reason. CI (`.ci/run`) runs the tests, the build and the whole sign-off on a clean clone.

The specification is `signoff/shaper.limits.toml`, a locked copy that `make lock` refreshes and that is never edited.

## Layout

| Folder | Contents |
|---|---|
| leaf/ | hand-drawn leaf cells (.mag) with a SPICE netlist beside each |
| tiles/ | Magic Tcl tilers: `quad`, `guard` |
| cells/ | SPICE schematics of the signed-off cells |
| benches/ | ngspice decks |
| checks/ | the Tcl layout check and the hand comparison of the quad conductance |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review table |
| tests/ | tcltest suite, cases/ and fixtures/ |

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

The leaf cells and tilers use a finger pitch of 5 um. Tile coordinates are Magic internal units of 5 nm.

## Quad ports

| Port | Layer | Function |
|---|---|---|
| INP, INN | metal 2 | inputs (INN at Vcm in the biquad) |
| XP, XN | metal 2 | outputs into a CDBA's Xp and Xn |
| VA, VB | metal 2 | upper and lower gate controls |
| VSS | metal 1 | p+ ring, substrate and dummies |
| VDD | metal 1 | n-well ring |

M1 runs from INP to XP and M4 from INN to XN with gate VA. M2 runs from INP to XN and M3 from INN to XP with gate VB. The row is A B C D D C B A between two dummies, with the right half mirrored.
