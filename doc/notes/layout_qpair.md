# Layout of the npn arrays (dryref_qpair)

`make build/layout/dryref_qpair.gds` runs layout/dryref_qpair.tcl in Magic, and `signoff run signoff/dryref_qpair.toml` judges the GDS: DRC in the kit's KLayout decks, LVS (Magic and netgen), capacitance extraction, one bench on the extracted netlist and the planted layout fault. Every figure below comes from those two commands unless a line says otherwise.

## Drawing

The script reads the placement from `circuits/dryref_qpair.sp`: each instance name gives its kind (q1, q2, dummy), row and column, and the script stops with an error when a unit's nodes are not those of its kind, when two units share a place, or when the units do not fill a rectangle. Nothing in the script counts units, so another array size or a rectangle needs no edit. `DRYREF_QPAIR_NETLIST` and `DRYREF_QPAIR_GDS` point it at another netlist and output, which is how the larger array below was drawn.

| item | value |
|---|---|
| unit | the kit's npn13G2 cell from sg13g2_pr.gds, read after `gds readonly true` |
| pitch | 6.7 um x 7.11 um, the units' pSD boxes abutting; row 0 at the bottom, column 0 on the left |
| orientation | units of the right half mirrored left to right, units of the lower half top to bottom |
| substrate ties | one row of contacts along the middle of each side of every unit's own 0.5 um substrate ring, under a Metal1 grid 1.4 um wide between units; a ptap ring 1 um wide (contacts in its middle 0.6 um) 0.23 um outside the outer units' rings, its pSD meeting theirs |
| farthest N+ from a tie (LU.b, 20 um) | 2.1 um, the collector contact inside each unit |
| dummies | base, emitter and collector joined in Metal1 and tied to the ring of their own unit |
| size, 16 x 32 array with its dummy ring (18 x 34 units) | 229.9 um x 130.0 um (area_um2 29913) |

Each Q1 or Q2 unit has three Metal2 columns 0.4 um wide: the collector's at 1.9 um to the outside of the unit (its Metal1 extended to a via1), the emitter's from the kit's Metal2 emitter plate, and the base's at 1.9 um on the other side. Each column ends in a via2 on its net's strip. Every row that holds Q1 or Q2 units carries five Metal3 strips 0.5 um wide at a pitch of 1.42 um (gaps of 0.92 um), c1 farthest from the array's middle row, then c2, vbg, e1 and e2. Metal4 straps 1 um wide at a pitch of 1.3 um over the leftmost and rightmost dummy columns join the strips of each net, with two via3 cuts at each crossing; the right straps mirror the left ones. The ports c1, c2, vbg, e1 and e2 are labelled on the left straps above the top strip, and vss on the Metal1 just inside the lower left corner of the ptap ring.

Because the pattern is quadrant-mirrored and the units and their wires are mirrored with it, Q1's and Q2's wires have the same centroid as their devices. A KLayout comparison of the GDS with its mirror images about both centre lines found no difference on Activ, pSD, Cont, Metal1 to Metal4 and Via1 to Via3.

Spacings, measured on the GDS: no Metal1 space under 0.22 um and no Metal2 to Metal4 space under 0.24 um anywhere, whatever the widths, and no part of any metal wider than 10 um, so M1.e, M1.f, Mn.e and Mn.f hold. scripts/layout_rules.tcl gave the same (smallest spaces beside wide lines: Metal1 1.37 um, Metal2 0.775 um, Metal3 0.92 um, Metal4 0.30 um; LU.b 2.1 um at most).

## Extraction and bench

LVS matches 612 devices and 6 ports. The extraction holds 2327 fF of wiring, 1388 fF of it coupling between nets:

| pair | fF | pair | fF | pair | fF |
|---|---|---|---|---|---|
| e1-vbg | 341 | c1-vss | 230 | c1-e1 | 45 |
| e1-e2 | 231 | vbg-vss | 230 | c2-e2 | 49 |
| c1-c2 | 223 | e2-vss | 199 | c1-vbg | 16 |
| c2-vbg | 208 | c2-vss | 154 | c2-e1 | 12 |
| c1-e2 | 143 | e1-vss | 127 | e2-vbg | 120 |

benches/qpair_dvbe.sp holds vbg at 1.04 V and both collectors at 1.3 V, draws 10 uA out of e1 and 1 uA out of e2, and prints dvbe_mv, e2 less e1. The row holds it between 44.0 and 74.6 mV, 5% outside kT/q ln 10 at -40 C (46.3 mV) and 85 C (71.1 mV).

| corner | dvbe_mv | kT/q ln 10 |
|---|---|---|
| tt, 27 C | 60.95 | 59.56 |
| slow_cold, -40 C | 46.82 | 46.27 |
| fast_hot, 85 C | 73.44 | 71.07 |

The schematic gives the same figures. The collector currents stand at 10.00 to 1 in all three corners (a dev copy of the bench printing i(vc1)/i(vc2)), so the excess of 1.2 to 3.3% over kT/q ln 10 is the model's own slope, not a current error.

## Run times

On this machine, with the commands above (`signoff run ... --only CHECK` for one check; LVS and extraction share one Magic extraction):

| array (with dummy ring) | units | layout | DRC | LVS | extraction | spec | whole run |
|---|---|---|---|---|---|---|---|
| 16 x 32 (18 x 34), circuits/dryref_qpair.sp | 612 | 1.9 s | 10.5 s | 10.3 s | 10.1 s | 11.1 s | 23.7 s, fault included |
| 24 x 48 (26 x 50), scratch generator under build/ | 1300 | 4.3 s | 21.0 s | 37.1 s | 38.0 s | 41.3 s | 42.4 s, no fault |
| 16 x 16 (18 x 18), the netlist of the last commit | 324 | 1.2 s | 7.8 s | 4.5 s | 4.8 s | 4.6 s | 7.7 s, no fault |

The 24 x 48 array is 337.1 um x 186.9 um (area_um2 63035) with 5014 fF of wiring, and its row gave 73.45 mV at fast_hot; the 16 x 16 array is 122.7 um x 130.0 um (area_um2 15966) with 1317 fF of wiring, and gave 73.43 mV. Both passed DRC, LVS and the row with the script unchanged.

## Planted fault

tests/faults/qpair_units_swapped.patch makes the script exchange the collector strips of units r1c1 (Q2) and r1c2 (Q1), while each keeps its emitter strip. LVS then finds an npn13G2 on c1, vbg, e2 and one on c2, vbg, e1, and the fault check reports it caught by lvs. A swap of whole units, collector and emitter together, leaves the netlist as it is: on a 6 x 6 trial array with both strips of r1c1 and r1c2 exchanged, LVS passed. That slip breaks only the centroid, which no check in signoff/dryref_qpair.toml measures.

## Failures met

**Contacts on the edges of the rings.** The first trial (a 6 x 6 array from a scratch copy of the generator) painted psubdiffcont over the whole 0.5 um width of each unit's ring. Magic places contact cuts with no border inside a contact area, so two rows of cuts lay flush with the Activ edges: 4388 Cnt.c (Activ enclosure of Cont, 0.07 um), 1944 npnG2.e (Cont 0.27 um from TRANS) and 248 Cnt.g2 (pSD overlap of Cont, 0.09 um, on the outer ring). The contact area is now a 0.16 um strip along the middle of each ring side, which leaves 0.17 um of Activ around each cut and 0.37 um to TRANS, and the outer ring is psubdiff 1 um wide with psubdiffcont in its middle 0.6 um.

**Labels on vias.** Magic moved the port labels from metal4 onto via3 and the vss label onto psubdiffcont, where they sat on the crossings and on the ring's contacts. The straps now run 1.5 um past the outer strips and carry the labels there, and vss sits on plain Metal1 between the ptap ring and the corner unit's ring.

**A block bench with no supply.** signoff refused the row because the deck never uses {vdd}. The block has no supply pin; the row says so in its reason.

**Straps one-sided.** The first straps ran past the top strip only (for the labels), so Metal4 was not mirrored top to bottom (the mirror comparison found 20 um² of difference). Both ends now run 1.5 um past the outer strips.

**Coupling between strips.** With 1 um strips and 0.42 um gaps the extraction held 3473 fF, 2484 fF of it coupling between nets (c1-c2 444 fF, e1-e2 452 fF, e1-vbg 575 fF, c2-vbg 417 fF). The strips are now 0.5 um wide with 0.92 um gaps, which brought the coupling down to 1388 fF (2327 fF in all). The strips carry at most 10 uA between them, so their resistance does not matter.

**Magic's CIF feedback.** `gds write` reports one 'parent and child disagree on CIF' feedback entry for pSD wherever a ring contact of the top cell overlaps the kit cell (2448 on the 18 x 34 array). The GDS holds the union of both, and the kit's deck finds no violation in it.

**Side-by-side runs of one configuration.** Three `signoff sim` runs of the loop bench at three corners on the same scratch configuration, started together, left one figure line: each run empties the configuration's folder under build/signoff. They were run one after the other.

**No clock in Magic's Tcl.** `clock` is not available in Magic's interpreter here ('invalid command name "clock"'), so the run times above were taken outside it.

## In the whole circuit

The extraction takes the place of the schematic in signoff/dryref.toml's benches with these lines:

    [[cell]]
    name = "dryref_qpair"
    layout = "build/layout/dryref_qpair.gds"
    parasitics = "c"

They were tried only in a scratch copy of signoff/dryref.toml under build/; signoff/dryref.toml is unchanged. `signoff sim` on that copy reported "Schematic of dryref_rptat" for qpair_mismatch (dryref_qpair extracted) and gave the same vbg_v, 1.0267 V at tt, as the schematic. The loop bench (`signoff sim CONFIG loop --corner C`, with benches/loop.sp and circuits/ as they stood in the working tree when these runs were made):

| corner | schematic | extracted dryref_qpair |
|---|---|---|
| tt | pm 55.3 deg, ugf 6.04 MHz, gain margin 1.87 dB | pm 86.1 deg, ugf 3.00 MHz, gain margin 5.22 dB |
| slow_cold | the operating point failed ('timestep too small') | pm 87.5 deg, ugf 2.70 MHz, gain margin 4.94 dB |
| fast_hot | pm 54.5 deg, ugf 6.92 MHz, gain margin 1.92 dB | pm 82.3 deg, ugf 3.49 MHz, gain margin 5.39 dB |

The array's wiring moves the loop: the unity-gain frequency falls by about half and both margins rise. With the first 1 um strips (3473 fF) the same runs gave 85.1 deg and 2.66 MHz at tt, 88.4 deg and 2.33 MHz at slow_cold, 80.3 deg and 3.15 MHz at fast_hot. Nothing in dryref.sp adds an estimated wire load to the array's nets, so no load has to be taken out when the lines go in.
