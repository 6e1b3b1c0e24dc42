# Layout rule measurements

Two rules of the SG13G2 kit are measured by the project itself on every drawn block, apart from the DRC that signoff runs: LU.b (latch-up tie distance) and the spacing beside wide metal lines. `scripts/layout_rules.tcl` takes a cell name (for `build/layout/CELL.gds`), a GDS file or a rectangle file, prints its figures as `CELL.name = number` lines and exits with 1 when a rule is broken and 2 when an input cannot be read or measured.

The reading and the measurement are separate. KLayout runs `scripts/layout_dump.py`, which flattens the cell, merges each layer and writes its shapes in microns to `build/rules/CELL/shapes.txt`. Manhattan polygons are split into rectangles, and any other polygon is written whole. Everything that decides is in Tcl, working in integer nanometres, and the tests feed it hand-made rectangle files.

## Rectangle file

| line | meaning |
|---|---|
| `cell NAME` | first line, names the figures |
| `rect LAYER x1 y1 x2 y2` | a rectangle in um, x1 < x2 and y1 < y2, on the 1 nm grid |
| `polygon LAYER x y x y ...` | a non-Manhattan shape |
| `end COUNT` | last line, the number of shapes above |
| `# ...` | comment |

Layer names follow the kit's layer table: Activ (1/0), pSD (14/0), nSD_block (7/21), NWell (31/0), PWell_block (46/21), DigiSub (60/0), Metal1 to Metal5 (8/0, 10/0, 30/0, 50/0, 67/0), TopMetal2 (134/0) and IND (27/0). Any other line, a missing end line, a count that does not match, an off-grid value or a file without shapes is refused.

## LU.b

The layers combine as the kit's KLayout deck derives LU.b (`ihp-sg13g2.drc` and `rule_decks/feol/7_2_latchup.drc`):

| derived layer | made of |
|---|---|
| PWell | the layout less NWell and less PWell_block |
| N+ area | Activ less pSD and less nSD_block, inside PWell |
| substrate tie | Activ and pSD, inside PWell |

nSD_block keeps the n implant off the npn13G2 base, so Activ under it is not N+. nSD, nBuLay and ThickGateOx play no part in the deck's LU.b and are not read. N+ pieces that share an edge or overlap form one area.

For each area the largest distance from any of its points to the nearest tie is found by branch and bound, to within 0.05 nm, and the area is far when that distance exceeds 20 um. The distance is Euclidean. Note that the deck is looser: it grows the ties by 20 um in 0.5 um octagon steps and flags only an area that does not touch them at all, so an area of which one end is near a tie passes there and fails here (case `rules_lub_one_area`).

## Wide-line spacing

| figure prefix | layer | line wider than | run longer than | space at least | kit rule |
|---|---|---|---|---|---|
| m1_wide | Metal1 | 0.3 um | 1 um | 0.22 um | M1.e |
| m1_wide10 | Metal1 | 10 um | 10 um | 0.6 um | M1.f |
| m2_wide to m5_wide | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um | Mn.e |
| m2_wide10 to m5_wide10 | Metal2 to Metal5 | 10 um | 10 um | 0.6 um | Mn.f |
| tm2_wide | TopMetal2 | 5 um | 50 um | 5 um | TM2.bR (recommended) |

A boundary edge lies beside a wide line where a square wider than the width limit fits inside the metal against the edge, which is the shrink and grow of the deck. Across that part of the edge the space at each point is the distance to the first metal straight ahead, so nearer metal shields farther metal, and the metal may belong to the same polygon (a notch). A run is a stretch of one space, and the rule applies to a run longer than the limit. Each run is kept as the gap box between the two edges, so a gap between two wide lines, seen from both sides, counts once. Only groups of touching rectangles whose extent exceeds the width limit in both directions are searched.

## Figures

| figure | meaning |
|---|---|
| `lub_area_count` | N+ areas |
| `lub_tie_count` | substrate ties, touching pieces counted as one |
| `lub_max_um` | largest distance from N+ to a tie, 0 without N+, not printed when N+ has no tie |
| `lub_far_count` | N+ areas farther than 20 um |
| `RULE_space_violations` | runs of RULE below its space |
| `RULE_space_runs` | runs beside a wide line longer than the run limit and at most 2 um away (10 um on TopMetal2), for the .e rules and TM2.bR |
| `RULE_space_min_um` | the smallest space among those runs, printed only when there is one |

## Cases refused

A non-Manhattan shape on a metal layer or on Activ is refused. A bent pSD, nSD_block, NWell or PWell_block shape is refused only where its bounding box overlaps Activ, because the kit's npn13G2 carries an octagonal nSD_block that lies clear of Activ. DigiSub is refused because the deck cuts PWell along its outline, and IND is refused beside TopMetal2 because TM2.bR is not checked inside it. Each of these stops the measurement with exit status 2, so a layout that uses them needs the code extended first.

## Tests

`tclsh tests/layout_rules_test.tcl` runs the script on the cases `tests/cases/rules_*.txt` and checks the exit status and every figure named, within 0.5 nm. Its last line is `N passed, M failed`. The cases are:

- spaces of 0.20 um (one violation) and 0.22 um (none) beside a 0.5 um Metal1 line over 2 um, runs of 0.9 um and exactly 1.0 um (none) and 1.01 um (one), a line of exactly 0.3 um (not wide), a 0.2 um line at 0.5 um (the first case with width and space swapped), two wide lines counted once, a 0.4 um line drawn as four 0.2 um rectangles, a horizontal line, and 0.23 um on Metal1 (met) and on Metal2 (broken)
- the 10 um rules (a 12 um square at 0.5 um over 12 um is one violation, over 9 um or with a 10 um wide line none) and TopMetal2 at 4 um (one), 5 um and over a 40 um run (none)
- N+ at 25 um (far) and 15 um (not), on a diagonal (18.385 um, not 13 or 26), between two ties with its farthest point away from its corners (22 um), an n tap in NWell, Activ under nSD_block and a p+ under PWell_block, one area of two rectangles, and N+ without any tie
- the smallest space and the largest distance, each from two unequal cases written in both orders
- the shapes of the kit's npn13G2 (2.1 um from its collector stripe to its own ring), an 18 x 18 array of them beside 200 Metal1 lines of 100 pieces each (24,536 shapes, with one space of 0.21 um), and a GDS that Magic builds from the kit's npn13G2 and two painted lines, read back through KLayout
- a missing file, an empty file, a garbled line, a word that is not a number, an unknown layer, a missing end line, a wrong count, an off-grid value, an inverted rectangle, no cell line, no shapes, a bent Metal1 shape, a bent nSD_block over Activ, DigiSub, IND, no arguments, a missing GDS, a GDS that is not one and a cell missing from build/layout, all of which must exit with 2 and print nothing, and mixed inputs, where the worst status wins

Thirteen faults were put by hand into a copy of the script, one at a time: a halved Metal1 width, a space of exactly the limit taken as too narrow, a run of exactly the limit taken as long enough, a Manhattan distance, a 40 um limit, corners only for the largest distance, nSD_block left out, ties not cut by the wells, the largest space taken for the smallest, a wrong turn back for downward edges, grouping that needs overlap, the last distance taken for the largest, and a wide part of exactly the width limit. The suite caught all but the last, which cannot change a result because each run limit is at least its width limit.

The array case takes about 4 s, and the whole suite about 10 s.

## Layout pictures

`klayout -b -r scripts/plot_layout.py -rd cell=CELL` writes `doc/img/CELL_layout.png`, 800 pixels wide in the kit's layer colours (`sg13g2.lyp`), and fails above 150 kB. The PNG carries a text chunk naming its generator and its GDS. It is a Python script because Magic's `plot pnm` draws an empty white picture without a display, and KLayout can draw without one.

## Failures met

- `dict lappend shapes rects $layer $box` appended the layer name and the box as two flat values, and the first index build stopped on an empty operand. The reader now builds its own dicts of rectangles and polygons.
- The first LU.b search took 39 s on the 24,536-shape array (56,700 nearest-tie searches). The farthest point of the npn13G2 collector lies on a ridge between two ties, which a depth-first search followed to the tolerance for every one of the 324 areas. The half with the larger distance at its centre is now searched first, a box that can change neither the area's result nor the cell's largest distance is dropped, tie bins are 2 um and duplicate tie pieces are removed, which brought it to 0.5 s.
- At a 1 nm tolerance the search reported 2.099 um for the npn13G2, whose distance is 2.100 um, because it returns the best point found. The tolerance is now 0.05 nm.
- The wide-line search took 17 s on the same Metal1 bus, because the 10 um rule looked at every neighbouring line and scanned every rectangle for each slice of an edge. It now looks only at the edge's own group of rectangles, skips groups that are too narrow and files each rectangle under the slices it spans, which brought it to 2.5 s.
- A plain refusal of every non-Manhattan shape would have refused every npn13G2 array, whose nSD_block is an octagon. Such an implant or well shape is now refused only where it reaches Activ.
- The first `rules_lub_wells` case expected 62 um but gave 38 um, because its butted tie at x = 100 um was nearer to the far N+ than the intended tie. The butted pair was moved to x = 200 um.
- With the run test changed from `<=` to `<` the suite still passed, because no case had a run of exactly 1 um. `rules_m1_run_100` was added.
- Magic's `plot pnm` under `-dnull` wrote an 800 x 850 picture in which every pixel was white, so the picture script uses KLayout.
