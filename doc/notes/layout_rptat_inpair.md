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

The script reads the finger count, finger width and length of xm1 and xm2 and checks that the dummies are single fingers of the same size with every terminal on vss.

The pair is one sg13_hv_nmos generator cell of 12 fingers (w=10u l=1u each) on one diffusion, in the order ABBA ABBA ABBA, where A is xm1 and B is xm2. Even diffusion strips are drains and odd strips are the shared tail. d1 takes the two end strips and two inner strips, and d2 the three strips between B fingers. Both devices have their centroid at the middle of the row.

| item | value |
|---|---|
| finger pitch | 1.38 um |
| dummies | one finger (w=10u l=1u) at each end, diffusion 0.3 um from the pair |
| substrate tie | the generator's thick-oxide p+ ring, widened to hold the dummies, 0.3 um from their diffusion |
| thick-oxide marker | one shape over the pair, the dummies and the ring |
| size | 22.64 um x 12.10 um (area_um2 271.64) |

Every strip and every gate contact carries the generator's metal2. Five metal3 buses cross the row, mirrored about its centre line:

| port | bus |
|---|---|
| g1 | 0.5 um over the top gate contacts, with via2 on the A fingers |
| d1 | 1 um, 2.5 um above the centre, with via2 on the d1 strips |
| tail | 1 um, on the centre line, with via2 on the tail strips |
| d2 | 1 um, 2.5 um below the centre, with via2 on the d2 strips |
| g2 | 0.5 um under the bottom gate contacts, with via2 on the B fingers |
| vss | metal1 plate over each dummy, joined to the ring |

Each dummy's gate, source and drain lie under one metal1 plate that joins the ring at the top and the bottom.

The extraction gives the same capacitance from d1 to g1 (3.07 fF) as from d2 to g2 (3.06 fF), and the same from g1 and g2 to vss (10.1 fF and 10.0 fF). d1 has 3.9 fF to vss and d2 0.24 fF, because the end strips of d1 face the dummies. That imbalance is fixed by the ABBA order with dummies at the ends.

## Benches and rows

| row | bench | limits | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| rptat_ratio | benches/rptat_ratio.sp, 1 uA forced into e2 | 0.6600 to 0.6733 | 0.66667 | 0.66667 | 0.66667 |
| inpair_gm | benches/inpair_gm.sp, 4 uA tail, drains at 2.3 V, gates at 1.8 V | at least 44 uS | 57.15 uS | 70.44 uS | 48.94 uS |

The ratio limits are 1% either side of 16/24 and must follow the counts when they change. The gm limit lies 10% under the lowest schematic figure (48.94 uS at fast_hot, against 57.15 uS at tt and 70.44 uS at slow_cold). Mismatch is not simulated.

## Run times

Measured on the shared machine, wall clock:

| step | dryref_rptat | dryref_inpair |
|---|---|---|
| make build/layout/CELL.gds | 0.5 s | 0.5 s |
| signoff run (all checks) | 5.5 to 6.1 s | 5.8 to 6.1 s |
| DRC in the kit's decks | 5 s | 6 s |

The DRC log lists the kit's wide-metal rules (M1.e, M1.f, Mn.e, Mn.f) and LU.b among those run, and no violation was found. `scripts/layout_rules.tcl` reports no wide-metal violation on either cell, and its largest LU.b distance is 5.44 um in dryref_inpair.

## Other counts

The rptat script was also run on netlists with other counts (R1:R2 of 24:15, 24:17, 24:8, 10:16, 5:2 and 1:1), each built in a copy of the project under build/. DRC and LVS passed for all six. A netlist with one unit of another length and one with a unit in parallel were refused, with exit status 1. The inpair script was run the same way with four fingers a device, where DRC and LVS passed, and with five, which it refuses because an odd count has no ABBA order with shared drains.

## Failures met

| what failed | cause | fix |
|---|---|---|
| a Tcl error in a layout script left Magic's exit status at 0 | Magic reports a script error and carries on to its prompt, which ends at the end of its input | the drawing runs in a `catch`, which prints the error and exits with 1 |
| LVS on a 24:8 trial: the port e1 had no label on a drawn shape | where R1 and R2 meet through a jumper, the e1 label was placed on the contact row and not on the jumper | the label goes on the link's own metal, on the track for a jumper |
| `signoff sim` refused both benches because the deck never uses {vdd} | neither block has a supply pin, and signoff asks for a reason in that case | each row gives that reason |
