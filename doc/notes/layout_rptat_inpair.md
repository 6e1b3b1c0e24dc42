# Layout of the PTAT resistors and the input pair

Both blocks are drawn by Magic Tcl scripts from the kit's device generators and routed by hand-placed metal. `make build/layout/dryref_rptat.gds` and `make build/layout/dryref_inpair.gds` run them, and `signoff run signoff/dryref_rptat.toml` and `signoff run signoff/dryref_inpair.toml` judge the GDS (DRC in the kit's KLayout decks, LVS, capacitance extraction and one bench on the extracted netlist).

## dryref_rptat

The script reads `circuits/dryref_rptat.sp` and walks the series string from e2 to e1 (R1) and from e1 to vss (R2). It stops with an error when a node joins more than two units, when a unit is left over, or when the units differ in size, so a change of either count needs no edit of the script. Today the string holds 24 units in R1 and 16 in R2, each an rppd of w=2u l=19u.

All units and two dummies are one row drawn by the kit's rppd generator (`nx` equal to the column count, `bar 0`, guard ring on), so every segment has the same shape and the same neighbours. The R2 columns are spread along the row as evenly as the counts allow, which gives the pattern below, with 1 for R1, 2 for R2 and d for a dummy.

    d 12121 12121 12121 12121 12121 12121 12121 12121 d

| item | value |
|---|---|
| columns | 42, at a pitch of 2.48 um (2 um body, 0.48 um generator spacing) |
| size | 105.72 um x 24.60 um (area_um2 2586.9) |
| substrate tie | the generator's p+ ring around the row, on vss |
| e2 | metal2 stub above the first R1 column, at the left |
| e1 | metal1 link between the last R1 column and the first R2 column, at the right |
| vss | metal1 strap from the left dummy to the ring |
| wiring capacitance | 257.6 fF in all, 0.97 fF on e1 and 0.81 fF on e2 |

R1 is connected from left to right and R2 from right to left, so the two strings meet at e1 on the right. The string alternates between the top and the bottom contact rows. A link between neighbouring columns is a straight metal1 strip along the contact row. A link that passes other columns is a jumper on a track 0.6 um outside the ring: metal2 where it passes R2 columns and metal3 where it passes R1 columns, so no jumper can touch the contacts that it crosses. Each jumper end is a stub from a two-cut via stack on the contact.

The dummies have both ends strapped to the ring in metal1. Every body terminal is the substrate, tied to vss by the ring.

Magic writes rppd without EXTBlock (111/0). The script therefore writes one EXTBlock rectangle, 0.2 um beyond the poly of all 42 columns, as a GDS cell of its own (`build/layout/dryref_rptat_extblock.gds`), reads it back after `gds readonly true` and places it in the top cell, so that it is copied unchanged into the output.

LVS merges units in series, so it compares R1 and R2 as 456 um and 304 um of rppd and the dummies are dropped as shorted. The series order on the drawing follows the netlist walk.

## dryref_inpair

The script reads the finger count, finger width and length of xm1 and xm2 from `circuits/dryref_inpair.sp`. It checks that xm1 runs from g1 to s1 and xm2 from g2 to s2 at the same size, that the four separators have their gates on vss and join s1 to s2, and that the separators and the two dummies are single fingers of the pair's size with their bodies on vss. Today each device is 8 fingers of w=7.5u l=1u.

The pair and the separators are one sg13_hv_nmos generator cell of 20 fingers on one diffusion, in the order below, with A for xm1, B for xm2 and | for a separator.

    AA | BBBB | AAAA | BBBB | AA

Every group begins and ends on a source strip, so each separator lies between an s1 strip and an s2 strip and sees only the small voltage between the two sources. Both devices have their centroid at the middle of the row. The 21 strips are shared as follows, counted from the left from 0.

| net | strips |
|---|---|
| s1 | 0, 2, 8, 10, 12, 18, 20 |
| d1 | 1, 9, 11, 19 |
| s2 | 3, 5, 7, 13, 15, 17 |
| d2 | 4, 6, 14, 16 |

The group sizes follow the finger count (ng/4, ng/2, ng/2, ng/2, ng/4), so the script draws any multiple of 8 fingers and refuses other counts, because a group with an odd number of fingers would put a drain strip next to a separator.

| item | value |
|---|---|
| finger pitch | 1.38 um |
| dummies | one finger (w=7.5u l=1u) at each end, diffusion 0.3 um from the pair |
| substrate tie | the generator's thick-oxide p+ ring, widened to hold the dummies, 0.3 um from their diffusion |
| thick-oxide marker | one shape over the pair, the dummies and the ring |
| size | 33.62 um x 9.53 um (area_um2 320.4) |

Every strip and every gate contact carries the generator's metal2. Six metal3 buses cross the row, mirrored about its centre line. The four strip buses are evenly spaced between the gate buses, 0.685 um to 0.69 um apart.

| port | bus |
|---|---|
| g1 | 0.5 um, over the top gate contacts, with via2 on the A fingers |
| d1 | 1 um, 2.53 um above the centre, with via2 on the d1 strips |
| s1 | 1 um, 0.845 um above the centre, with via2 on the s1 strips |
| s2 | 1 um, 0.845 um below the centre, with via2 on the s2 strips |
| d2 | 1 um, 2.53 um below the centre, with via2 on the d2 strips |
| g2 | 0.5 um, under the bottom gate contacts, with via2 on the B fingers |
| vss | metal1 plate over each dummy and metal1 straps from the separator gates, joined to the ring |

Each dummy's gate, source and drain lie under one metal1 plate that joins the ring at the top and the bottom. Each separator's top and bottom gate contacts are joined to the ring by a metal1 strap 0.6 um wide. The separators' gate metal2 has no via2, so it passes under the g1 and g2 buses without a connection.

LVS merges the four separators into one device from s1 to s2 in both netlists and drops the dummies as shorted.

The extraction gives 67.75 fF of wiring capacitance. The drawing is mirrored about its centre lines, so the two sides agree to within 1.2%, except from s to vss.

| capacitance | xm1 side | xm2 side |
|---|---|---|
| d to g of the same device (d1 to g1, d2 to g2) | 4.40 fF | 4.40 fF |
| d to g of the other device (d1 to g2, d2 to g1) | 0.31 fF | 0.31 fF |
| d to s of the same device | 6.57 fF | 6.52 fF |
| g to vss | 12.24 fF | 12.10 fF |
| d to vss | 0.445 fF | 0.444 fF |
| s to vss | 4.47 fF | 1.73 fF |
| s1 to s2 | 4.74 fF | |

s1 has the larger capacitance to vss, as it holds seven strips against six in s2, among them both end strips, which face the dummies' vss plates. The first drawing put the strip buses at the middle of each quarter of the finger width (0.94 um and 2.81 um from the centre), which left 0.405 um between g1 and d1 and gave 5.71 fF from d1 to g1. Spacing them evenly lowered that to 4.40 fF and raised d1 to s1 from 6.19 fF to 6.57 fF.

The inpair_gm bench ties s1 and s2 to its tail node, so it measures the pair without degeneration, as before the sources were split. On the extracted netlist it gives 57.24 uS at tt, 70.66 uS at slow_cold and 48.98 uS at fast_hot, against at least 44 uS. `signoff sim signoff/dryref_inpair.toml inpair_gm --schematic` gives the same figures to within 0.1 nS, with the tail at 0.997 V at tt.

The DRC log lists LU.b among the rules run, and no violation was found. `scripts/layout_rules.tcl dryref_inpair` reports no LU.b or wide-metal violation, with a largest LU.b distance of 4.19 um and a smallest metal3 space beside a wide bus of 0.685 um.

| step | wall clock |
|---|---|
| make build/layout/dryref_inpair.gds | 0.34 s |
| signoff run signoff/dryref_inpair.toml (all checks) | 5.4 s, in two runs |
| DRC in the kit's decks, within that run | 5 s (0.6 s, 1.7 s and 3.1 s for the three decks) |
| tclsh scripts/layout_rules.tcl dryref_inpair | 1.75 s |

The script was also run on netlists with other sizes, each in a copy of the project. With 16 fingers a device (w=120u) it draws the order AAAA | BBBBBBBB | AAAAAAAA | BBBBBBBB | AAAA (area_um2 530.82), and DRC and LVS passed. It refuses, with exit status 1, 4 and 12 fingers a device, 5 um fingers (the buses would be 0.19 um apart), a netlist with three separators, a separator of another width, a separator that does not join s1 and s2, xm2 with its source on s1, and the former netlist with the shared tail port.

Magic reports 8 problems in its log when it writes the GDS, as it did for the former drawing. They come from its hierarchical check of the thick-oxide layer, where the top cell and the generator cells disagree in slivers 5 nm to 10 nm wide along the outer edge of the marker. The GDS holds one merged thick-oxide shape, and the kit's DRC passes.

The first sign-off run of the new drawing failed in the spec check, because the bench still instantiated the pair with six ports (ngspice: 'Too few parameters for subcircuit type "dryref_inpair"'). The bench now connects s1 and s2.

## Benches and rows

| row | bench | limits | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| rptat_ratio | benches/rptat_ratio.sp, 1 uA forced into e2 | 0.6600 to 0.6733 | 0.66667 | 0.66667 | 0.66667 |
| inpair_gm | benches/inpair_gm.sp, 4 uA tail on s1 and s2, drains at 2.3 V, gates at 1.8 V | at least 44 uS | 57.24 uS | 70.66 uS | 48.98 uS |

The ratio limits are 1% either side of 16/24 and must follow the counts when they change. The gm limit was set 10% under the lowest schematic figure of the first drawing, whose pair shared one source (48.94 uS at fast_hot). Mismatch is not simulated.

## Run times

Measured on the shared machine, wall clock:

| step | dryref_rptat | dryref_inpair |
|---|---|---|
| make build/layout/CELL.gds | 0.5 s | 0.34 s |
| signoff run (all checks) | 5.5 to 6.1 s | 5.4 s |
| DRC in the kit's decks | 5 s | 5 s |

The DRC log lists the kit's wide-metal rules (M1.e, M1.f, Mn.e, Mn.f) and LU.b among those run, and no violation was found. `scripts/layout_rules.tcl` reports no wide-metal violation on either cell, and its largest LU.b distance is 4.19 um in dryref_inpair.

## Other counts

The rptat script was also run on netlists with other counts (R1:R2 of 24:15, 24:17, 24:8, 10:16, 5:2 and 1:1), each built in a copy of the project under build/. DRC and LVS passed for all six. A netlist with one unit of another length and one with a unit in parallel were refused, with exit status 1.

## Failures met

| what failed | cause | fix |
|---|---|---|
| a Tcl error in a layout script left Magic's exit status at 0 | Magic reports a script error and carries on to its prompt, which ends at the end of its input | the drawing runs in a `catch`, which prints the error and exits with 1 |
| LVS on a 24:8 trial: the port e1 had no label on a drawn shape | where R1 and R2 meet through a jumper, the e1 label was placed on the contact row and not on the jumper | the label goes on the link's own metal, on the track for a jumper |
| `signoff sim` refused both benches because the deck never uses {vdd} | neither block has a supply pin, and signoff asks for a reason in that case | each row gives that reason |
