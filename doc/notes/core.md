# Core, amplifier and trim notes

Figures here come from `signoff sim signoff/dryref.toml BENCH --corner C` runs on the schematic, unless a note says that a dev deck with ideal bias sources was used.

## Zero-current state in a dc sweep

A dc temperature sweep of the core, started at -40 C, stayed in the zero-current state at every point. The Brokaw loop has that second solution and nothing in a bare core leaves it. The tc bench now sweeps from 85 C down, after an operating point at 27 C, and the start-up block removes the state in the whole circuit.

## Phase margin: compensation stopped working above 1.6 MHz

The first amplifier returned 1.35 pF into a common-gate device carrying 1 uA. The loop gain flattened above about 300 kHz, the unity-gain frequency moved to 7.5 MHz and the phase margin was negative. The cause was the common-gate device's own 1/gm (about 40 kohm), which limits the current through cc above gm/(2 pi cc). The common-gate branch now carries 2 uA in a wide device, cc is 2.5 pF and the second stage is a wide 0.5 um device (gm near 250 uS). In the last whole CI run the loop bench gave 79.0 deg at tt, 131.4 deg at slow_cold and 81.1 deg at fast_hot.

## Systematic offset from the common-gate branch

A third mirror leg that fed the common-gate branch copied the trim current on d1 as well, which left a 9 mV systematic offset at mid code and a drift of 2.6 mV from 27 to -40 C (the tail is ptat, the trim is flat). The common-gate branch is now duplicated on d1 without cc, so both mirror sides carry the same currents at every temperature and code. The offset at code 16 fell to under 0.1 mV in the dev deck.

## Supply rejection

| attempt | change | psrr at 10 kHz, tt |
|---|---|---|
| 1 | common-gate gate on the input common mode | 44.6 dB (dev deck, ideal bias) |
| 2 | gate on vcas, ground-referenced | 52.5 dB (dev deck), 45.7 dB with the bias block |
| 3 | own two-diode gate bias fed from the mirror | 47.4 dB |
| 4 | cascode on the bias block's eight-emitter side | 51.0 dB tt, 49.8 dB slow_cold, 52.1 dB fast_hot |

The gate of the common-gate device carries whatever ripple it sees into vref through cc, so it must be quiet and ground-referenced. With the bias block in place the remaining path was vcas, which moved by 0.12 V per volt of avdd. The eight-emitter npn devices of the bias loop sat at 2.1 to 2.7 V collector-emitter, past the 1.6 V that the model rates, and their collector current rose with avdd through avalanche. A cascode on vcas now holds them near 1.2 V, and vcas moves by 2 mV per volt.

## Trim steps at the ends

With 1 um trim units the largest step was 0.803 mV, at code 0 to 1, over the 0.8 mV row, because the pair compresses toward the ends. With 0.99 um units the step was 0.795 mV and the span 12.10 mV at tt (before the bias cascode of attempt 4 above); the cascode raised the unit current slightly, and the units are now 0.98 um wide, which gave 0.793 mV and 12.07 mV in the operating-point version of the trim bench at tt.

## Trim step at -40 C (own row)

| attempt | change | largest step at -40 C, tt | at 85 C |
|---|---|---|---|
| 1 | first cut, 1 um units, before the bias cascode | 0.826 mV | 0.779 mV |
| 2 | bias cascode (ptat tail ratio now 1.535 from -40 to 85 C, as a ptat current should be), 0.98 um units | 0.813 mV (met) | 0.785 mV |

Attempt 2 figures come from `signoff sim signoff/dryref.toml trim --corner tt` (schematic, transient trim bench, after the level-shifter change below); the step at tt is 0.793 mV and the span 12.07 mV. Before the cascode the bias loop's current rose 1.62 times from -40 to 85 C against the 1.536 of a ptat current, because the eight-emitter side ran into avalanche; the pair's gm therefore did not track its tail, and the step input-referred to the pair rose at the cold end.

## Trim step and span at every corner

The trim rows (span at least 12 mV each side of the balance, largest step at most 0.8 mV) hold at tt, slow_cold and fast_hot. The circuit of commit c381e0c met them at tt only. `signoff sim signoff/dryref.toml trim --corner C` on that commit, drawn core extracted:

| corner | largest step | span | step from code 15 to 16 |
|---|---|---|---|
| tt | 0.794 mV | 12.04 mV | 0.769 mV |
| slow_cold | 0.829 mV (missed) | 12.38 mV | 0.786 mV |
| fast_hot | 0.776 mV | 11.83 mV (missed) | 0.758 mV |

The span each side is 15.5 steps, so a DAC whose steps are all equal reaches at most 15.5 x 0.8 = 12.4 mV, 3.3% over the span row. Two effects took more than that. The pair ran without degeneration in weak inversion, where its differential current follows tanh(Vid/2nUT), and at ±12 mV the end steps stood 5.5% above the centre step at slow_cold (3.2% at tt, 2.3% at fast_hot). At slow_cold alone no unit current met both rows. The centre step, 2·Iu/gm1, also moved with the corner (1.022 and 0.986 of its tt value at slow_cold and fast_hot), because the pbias unit against the nbias unit and the pair's slope factor n do not follow each other over process.

Each input device now returns to the tail through 17.5 kOhm of rppd (xrs1, xrs2), about 1/gm of the device, and the tail carries 4 uA, so that gm1 stays near its former value. The input-referred step is then 2·Iu·(1/gm + n·Rs). The degenerated pair is linear over the span (the end steps lie within 0.7% of the centre step at every corner). The share n·Iu·Rs follows the corners within 0.2%, because Iu is a voltage over rppd and Rs is rppd. The remaining 1/gm share was balanced by a larger PTAT share in pbias (xmn2 9.6 um long instead of 10.5 um). It raises the step's rise from -40 to 85 C at tt by 1.7% and moves the unit current against the pair's slope factor over the corners. The units were then set by length.

| attempt | change | centre step over tt's, slow_cold and fast_hot | widest window for the unit current | outcome |
|---|---|---|---|---|
| 1 | degeneration of 17.5 kOhm, tail 4 uA, mirror six units, units unchanged | 1.0107, 0.9941 | 0.96% | steps of 0.90 to 0.94 mV with the units unchanged; loop 105.4 degrees, 18.0 dB, 0.65 MHz and PSRR 49.9, 48.6 and 50.5 dB at tt, slow_cold and fast_hot |
| 2 | degeneration of 26 kOhm | 1.0087, 0.9949 | 1.30% | a fifth less gm1 for little more room; not kept |
| 3 | attempt 1 with xmn2 9.6 um long | 1.0010, 1.0025 | 2.5% | kept; 9.0 um gave 0.994 and 1.0086 |
| 4 | units 0.89 um wide, for a centred step | 1.0176, 0.9919 (largest step) | | slow_cold step 0.822 mV, missed: the narrow units' current moved with the corner against the pbias diode (10.585, 9.658 and 11.729 nA) |
| 5 | units 1.066 um wide and 19.1 um long (kept) | 1.0001, 1.0030 | | every row met (table below) |

The window is the range of unit currents, relative to the one used, in which both rows hold at the three corners. Attempts 1 to 3 ran with the pair as a schematic of six 10 um fingers a device, attempts 4 and 5 with the redrawn pair extracted, all as `signoff sim signoff/dryref.toml trim --corner tt,slow_cold,fast_hot` on the working tree before the change was committed. The circuit kept, in the check run of commit 28ffffe (doc/notes/ci.md), drawn core extracted:

| corner | largest step | smallest step | span, the smaller side |
|---|---|---|---|
| tt | 0.787 mV | 0.784 mV | 12.15 mV |
| slow_cold | 0.788 mV | 0.784 mV | 12.16 mV |
| fast_hot | 0.788 mV | 0.786 mV | 12.19 mV |
| tt at -40 C | 0.770 mV (own row 0.824 mV) | 0.766 mV | 11.88 mV |
| tt at 85 C | 0.802 mV (own row 0.824 mV) | 0.799 mV | 12.39 mV |

The step rises 4% from -40 to 85 C at tt, so the span at tt and -40 C falls under 12 mV. That point is not a corner of the specification and no row holds it; before the change it gave 12.01 mV. Requiring 12 mV there as well would leave a window of about 0.4% for the unit current with any PTAT share tried.

The change costs, at tt unless given: 37.7 uA of supply against 35.6 uA (the tail's 2 uA); a unity-gain frequency of 0.66 MHz against 0.83 MHz; PSRR at 10 kHz 0.4 to 0.5 dB lower at each corner; output noise at 1 kHz of 1.78 uV/sqrt(Hz) against 1.46, from the larger mirror current and the degeneration (`make noise`). The error at the transistors' calibrated code over 30 samples is -7.63 to 9.00 mV (mean and 3 sigma) against -7.66 to 8.62 mV, and the model's -7.71 to 9.10 mV against -7.18 to 7.90 mV. In that run one sample of 30 had a calibration-state offset past the trim span; the first stage's mirror and sinks were then enlarged (doc/notes/calmodel.md, Calibration-state offset).

With the change, psrr's operating point failed from ngspice's own start at tt and fast_hot with gmin 1e-14, and in the seeded run that follows the operating point at tt took 6.4 minutes, and the one that the ac analysis repeats had not ended when the run was stopped several minutes later. Operating points alone of the psrr deck converged at gmin 1e-13 and 1e-15 at the three corners, and at three of the four crossings each (1e-15 failed at slow_cold_high, 1e-13 at fast_hot_low); psrr now runs at 1e-15 and keeps the seed behind it. With the enlarged mirror its operating point failed again from ngspice's own start at tt, and it now starts from the nodesets of the tc bench below. The tc bench's closed-loop sweep, which had no nodeset, spent minutes in dynamic gmin stepping at its first point at fast_hot and at slow_cold with avdd at 3.6 V, and with a nodeset on vref alone at slow_cold, where the sweep follows the calibrating transient. It now starts from nodesets on vref and eight nodes of the core and the amplifier at their levels at tt (inp and inn at avdd less 0.95 V), and the six runs took 93 to 172 s with tc_ppm equal within 0.001 ppm/C (doc/notes/ci.md). The dac bench, which runs without the retry runner, stalled at slow_cold at 6.3 us of its ramp in some of these circuits and in one fault copy; it now runs at a 50 ns step limit with itl4=200 (doc/notes/dac.md).

## Trim bench: a failed operating point read as a step

The first trim bench ran 32 separate operating points, one per code. At -40 C the one at code 8 did not converge (gmin stepping, source stepping and the transient op all failed), ngspice kept the vectors of code 7, and the bench printed a step of 14.96 mV as if it were a figure. The bench now walks the codes in one transient, reads each trip point 0.1 us before its code ends and again 3 us earlier, and stops with an error when a reading is missing (a run cut short) or has not settled to 5 uV. tests/measure.tcl holds a known-answer case for each of these.

## Transient stopped when a trim bit switched

The transient trim bench stopped with 'timestep too small' a few nanoseconds after a trim bit began to switch: at 30 us at tt with 0.2 us edges, and at 40 us at 85 C with 10 ns edges. ngspice named a Q2 unit each time. Tighter options (itl4, chgtol, vntol, maxord, abstol, reltol 1e-5) only moved the failure to a later edge, and trapezoidal integration ran through but rang (steps from 0.72 to 1.03 mV).

Three changes were tried, in this order:

1. Every npn13G2 was given selft=0, which turns off the model's self-heating network (the largest dissipation in the design is about 0.3 uW, a rise near 3 mK). This let the 85 C run pass its 40 us edge, but it stopped again at 150 us. It also left each device's thermal node without a dc path: in a whole CI run, operating points of the tc bench failed at slow_cold and fast_hot, and one search point that did not converge in minutes with selft=0 converged in 2.3 s with the network on. selft=0 was taken out again; every npn13G2 runs with the kit's default.
2. The cause was in the level shifter. Each output came from one inverter on one side of the cross-coupled stage, so the output that rose came from the fast nmos pull-down and the output that fell came from the slow pmos pull-up. The pmos switch that was on turned off first, and for a time neither switch of a DAC unit conducted: in a run at 85 C with a 1 ns step limit the unit's source node rose to 3.21 V, and the unit left saturation. With the DAC gates held fixed, or with ideal level shifters, the same run went through. Each output is now a two-inverter buffer on the side whose pull-down sets its falling edge, so the switch that turns on does so first and the other turns off later: the pair makes before it breaks. In the same 1 ns run the source node now stays between 2.51 and 2.83 V. The overlap briefly joins d1 and d2 through the two switches, and vref moved by up to 5 mV about its value, against 1.6 mV before; the trim bench's settling check gave at most 0.01 uV of movement in the last 3 us of a code. The trim bits change only during the search, while the amplifier's inputs are shorted.
3. With the level shifter changed, the runs at tt and 85 C went through with a 0.2 us step limit and the run at -40 C stopped at 270 us. The trim bench now limits the step to 50 ns.

## tc bench: temperature not applied

`set temp` in the control block is undone by `reset`, so the first tc runs searched the code at the corner's temperature, not at 27 C. Each analysis now sets `option temp` after its reset. The box was also read over a sweep that missed both ends (27 to 82 and 27 to -38 C); the known-answer test in tests/measure.tcl caught it, and the sweep now runs 85 to -40 C in 5 C steps.

## Operating point at slow_cold

The dc search in the tc bench failed to converge at slow_cold (3.0 V) with the comparator saturated. `gmin=1e-14 itl1=1000` in the bench's options let every operating point converge at the three corners, and gmin was later set to 1e-13.

After the level-shifter change and selft=0, a whole CI run showed two operating points of the tc bench that did not converge: the -40 C calibration-state point at fast_hot and the first search point (code 16, 27 C) at slow_cold with 3.6 V. ngspice leaves a plot of empty vectors after such a failure, and the bench went on: at slow_cold and 3.6 V it printed code 15 where the other runs gave 16. selft=0 was the main cause (see the trim notes above) and was taken out. With the network on, two search points at slow_cold (code 17 at 3.0 V, code 16 at 3.6 V) still failed with ngspice's default gmin; gmin=1e-13 solved the first only, and `gmin=1e-14 itl1=1000` solved both in about 11 s each, so the bench is back to those options. The bench now checks every analysis, counts the ones that left no vectors or a short temperature sweep, and stops with an error if there are any; tests/measure.tcl has a case in which every analysis at -40 C fails.

The start-up bench stopped at slow_cold at 880 us with 'timestep too small' in the bias block's npn (the kit's self-heating trap at cold); it runs with `itl4=200 chgtol=1e-16`. After the level-shifter change the cal bench stopped the same way at slow_cold, 6.3 us into the supply ramp (xq3 of the bias block), and printed figures from the 6 us it had; signoff gave no value for its rows. The cal bench now runs with the same options (slow_cold: 1.2275 V, code 16, settled at 102.8 us, `signoff sim signoff/dryref.toml cal --corner slow_cold`), and settle.inc, which both benches share, stops with an error when the transient ends before its stop time (tests/measure.tcl, settle_cut_short).

## Npn arrays, mismatch

`make mismatch-qpair` (30 samples at tt, the arrays with R1 and R2 in an ideal 10:1 loop) gave a sigma of 2.46 mV on vbg and 2.92 mV on vref.

## Planted fault: aimed at the calibration

The planted fault dac_steering_swapped (tests/faults/dac_steering_swapped.patch) was first aimed at the tc bench's code row, the shortest bench that sees the code. In a whole CI run the faulty circuit's dc search converged at tt and fast_hot (code 31, over the 19 of the row) but three of its operating points at slow_cold did not, so that run gave no value and signoff counted no catch. The fault is now aimed at the cal bench's code row: with the patch applied to a copy, the whole-circuit calibration ended at code 31 at all three corners (`signoff sim signoff/dryref.toml cal --corner C` in the copy; vref 1.2701 V at tt, 1.2738 V at slow_cold, 1.2653 V at fast_hot).

## Grown arrays, 256 units a side

scripts/gen_qpair.tcl now types out a 16 x 32 common-centroid array (256 Q1 and 256 Q2 units) in a ring of 100 dummies, drawn by layout/dryref_qpair.tcl. At 128 a side the arrays with R1 and R2 gave 2.92 mV sigma at vref; the budget gives about 2.1 mV at 256. A 24 x 24 array (288 a side) was not tried, because one such array had stopped with 'timestep too small' in a Q2 unit. R1 and R2 are now built from half units (w=2u l=19u, 24 and 16 of them), so that R2 can move by about 0.11 mV/K at vref.

Growing the arrays lowered vref at code 16 from 1.2253 V to 1.2048 V at tt (cal bench, schematic). The divider is now 14 over 75 units of 4.3 kohm (w=2u l=33u), where one Rb unit moves vref by about 2.7 mV, and the cal bench gives 1.2206 V at tt (code 16).

## Loop compensation (gain margin)

The loop gain of the first circuit crossed 0 dB once, but flattened near unity from about 1 to 7 MHz and reached -180 degrees only 1.9 dB under it. The loop bench now reads the phase margin at every 0 dB crossing and the gain at every -180 degree crossing. All figures below are from benches/loop.sp at tt on the 256-a-side arrays (schematic, options gmin=1e-13 itl1=1000 where slow_cold needed them), unless the line says extracted.

| attempt | change | phase margin | gain margin | crossings | supply change |
|---|---|---|---|---|---|
| 0 | first circuit: tail 4 uA, common gate 2 uA a branch, cc 2.5 pF | 55.3 deg | 1.87 dB | 1 | |
| 1 | cc 5 pF (w=58u) | 70.4 deg | 1.52 dB | 3 | 0 |
| 2 | common gate 6 uA a branch | 84.6 deg | 9.39 dB | 1 | +8 uA |
| 3 | tail 2 uA | 121.2 deg | 7.15 dB | 1 | -2 uA |
| 4 | tail 2 uA, common gate 3 uA a branch | 114.9 deg | 10.16 dB | 1 | +0 uA |
| 5 | tail 2 uA, common gate 4 uA a branch (kept) | 111.3 deg | 12.10 dB | 1 | +2 uA |
| 6 | tail 2 uA, common gate 6 uA a branch | 107.1 deg | 14.63 dB | 1 | +6 uA |

More cc moves the common gate's corner gm/(2 pi cc) down with the unity-gain frequency, so the margin does not grow. What sets it is the common gate's gm against the input pair's gm times the core's gain, so the tail was halved (gm1 halves, and the loop's unity-gain frequency falls to about 1 MHz) and the common-gate branches run at 4 uA. Attempt 5 gave 12.0 dB at slow_cold and 12.0 dB at fast_hot on the schematic. With the drawn core extracted the figures rose to 15.5, 15.3 and 15.4 dB (tt, slow_cold, fast_hot) with phase margins of 102.6, 105.2 and 100.1 degrees. The supply current at tt is 35.4 uA (cal bench).

Halving the tail halves gm1, so the trim unit was halved too (16 um long instead of 8 um) and its width was set again:

| attempt | unit width | largest step, tt | span, tt | largest step at -40 C and 85 C |
|---|---|---|---|---|
| 1 | 1.05 um | 0.7832 mV | 11.88 mV (missed) | 0.792 mV, 0.781 mV |
| 2 | 1.066 um | 0.7942 mV | 12.04 mV | 0.803 mV, 0.792 mV |

## Operating points of the whole circuit

With 612 npn13g2 in the arrays, the operating points of the whole circuit failed far more often than with 324. ngspice's gmin and source stepping end in 'singular matrix' at the internal nodes of zero-biased units, and in a transient operating point that stops with 'timestep too small'. What was seen:

- In the calibration state the core is off and every unit sits at zero bias. With the comparator near its trip, operating points failed at tt as well as at slow_cold, whatever gmin (1e-14 to 1e-11) and pivtol. The tc bench therefore takes the calibration-state code from one transient from rest; it needs no operating point. It first stepped the 32 codes every 5 us (200 us at a 10 ns step limit, 445 to 1441 s a run in CI) and applied the successive approximation to the readings; it now pauses the transient at the end of each of five trial codes, 10 us each as in the logic, reads the comparator and sets the next trial with `alter` (90 us; 192 to 303 s a run in `signoff sim signoff/dryref.toml tc`, eight runs side by side, with code 16 and the tc_ppm and vce figures of the README's check run at every corner; doc/notes/calmodel.md has the same change and its failures).
- In the closed loop, which gmin converges changes with the corner and the code (slow_cold: 1e-14 and 1e-11 converged where 1e-13 and 1e-12 did not). Each operating-point bench then tried gmin of 1e-12, 1e-14, 1e-13 and 1e-11 in turn and used the first that converged, also for its ac analyses. gmin of 1e-11 moves vref by about 2 mV, so it comes last.
- pivtol=1e-20 in every run let one slow_cold loop run converge that failed without it.
- A failed attempt prints ngspice errors, and signoff voids a run that printed one, so a retry list helps only when its first value converges. After the start-up change of doc/notes/bias.md, the loop bench's operating point at slow_cold failed at every gmin from 1e-14 to 1e-11 and converged at 1e-10, and the loop bench used 1e-10 alone. That lifted vref at the operating point by 15 to 24 mV (1.2396 V at tt against 1.2206 V at the default gmin), through the nA currents of the array units, and at the crossings 1e-10 failed too (doc/notes/crossings.md).
- At slow_cold the failed operating points end in 'singular matrix' at internal nodes of the arrays' dummy units (all four terminals on vss). Nodesets on every node, taken from a converged operating point at gmin 1e-10, let the default gmin converge there in 5 s without any stepping. The loop and psrr benches therefore run through benches/retry.tcl -seed: the deck runs first as it is; where its operating point fails, a transient from rest (uic, supplies ramped over 10 us, cal held high to 20 us so that the core starts at the full supply, 80 us, step limits of 100, 50 and 70 ns; since commit 8f8e88b the loop bench's seed ramps over 2 us, holds cal to 12 us and stops at 40 us, and at slow_cold it runs at 100 ns where the 10 us ramp had stalled at 100 ns and run at 50) writes every node voltage with wrnodev, and the deck runs again with them as nodesets. Since commit 10a4f83 both benches run with KLU, which took a third to a half off the operating point and the ac sweeps; the seeded run drops it for the sparse solver, because KLU refuses a nodeset on a node whose diagonal it did not build. At tt the seed does not help: from nodesets of the transient, and from nodesets of a converged operating point, ngspice went to gmin stepping or was still iterating after 100 s (stopped there), where its own start converges in 15 s; so the seed is only the second way. Before the seed, the runner now runs the deck once more from ngspice's own start at gmin 1e-12 (benches/retry.tcl -gmin): with the enlarged mirror of doc/notes/calmodel.md both operating points failed from their own start at slow_cold, at 1e-14 and 1e-15, and converged at 1e-12 in 10 and 13 s, where the seed had taken 85 and 150 s.
- Both benches take the operating point at a gmin of 1e-14 with a nodeset of 1.22 V on vref. At the default 1e-12 without that nodeset, psrr's operating point at fast_mos_slow_passives was still in gmin stepping after 25 minutes (stopped there); at 1e-14 it converged in under a minute. Run on the final benches (`signoff sim crossings/dryref_crossings.toml loop|psrr --corner C`, seven corners): the operating point converged from ngspice's own start everywhere but at slow_cold (loop) and slow_mos_fast_passives (both), where it converged from the seed; vref at the operating point is 1.2204 V at tt and 1.2274 V at slow_cold, against 1.2206 V and 1.2275 V from the cal bench, which calibrates to code 16 at both. A run takes 45 to 500 s. Phase margin 100.3, 102.8 and 97.8 degrees, gain margin 16.60, 16.43 and 16.56 dB and PSRR 48.97, 47.79 and 49.77 dB at tt, slow_cold and fast_hot, against 99.4, 101.8 and 97.0 degrees and 16.6, 16.4 and 16.5 dB with the loop bench at gmin 1e-10, and 49.0, 47.8 and 49.8 dB of PSRR before (README, check run of a915e02).
- The trim and load-step benches start from rest (uic) with a supply ramp (2 us since commit 8f8e88b, 10 us before), so they need no operating point.
- During a supply ramp at -40 C, ngspice stalled ('timestep too small') in the bias block's xq3, and with xq3's self-heating off, in xq2h, and without the bias changes in a core unit. A 10 ns step limit let every such run through. A cap of 10 x 10 um on xq3's collector (qc3) let one more through.

## Collector-emitter voltage of every npn13g2

The vce figures of the tc, cal and startup benches now read every npn13g2 of the design: the two core arrays (through c1, e1, c2 and e2, which every unit of an array shares; the dummies sit at 0 V), the bias block's xq1 diode, its eight xq2 units and xq3. xq3's collector sat at its VBE plus the follower's VGS, 1.61 V at slow_cold. A cascode (xmq3c, gate on vcas) now holds it under vcas less a VGS, and the follower's gate stays on coll as before.

The collectors still float up for a moment when cal falls and the replica sinks release before the core conducts. The largest figure of the cal runs is 1.370 V at fast_hot (cal bench, schematic with the drawn core extracted), 1.369 V in three mismatch samples at tt (below), and at most 1.368 V at the four crossings (doc/notes/crossings.md).

## Loop bench on the top's own netlist

dryref_body holds every block and has two vref ports, vref (load, divider, start-up comparator, wire load) and vdrive (the amplifier's output switch); dryref joins them. benches/loop.sp instantiates dryref_body from circuits/dryref.sp with the logic inputs at code 16 through 1 kohm, opens the loop between the two ports, and stops when vref at the operating point lies outside 1.15 to 1.30 V.

## Whole-circuit calibration with mismatch

`make cal-mismatch` ran the cal bench at tt on three mismatch samples, with the logic acting, on the circuit before the start-up change of doc/notes/bias.md (which added devices to the bias and start-up blocks only). The calmodel bench's calibration-state search on the same seeds finds the same codes.

| sample | code | calmodel cal_code | vref | settled | largest npn13G2 VCE |
|---|---|---|---|---|---|
| none | 16 | 16 | 1.2206 V | 103.3 us | 1.362 V |
| 1 | 19 | 19 | 1.2209 V | 103.4 us | 1.369 V |
| 2 | 16 | 16 | 1.2177 V | 103.6 us | 1.328 V |
| 3 | 17 | 17 | 1.2207 V | 103.4 us | 1.365 V |

## vref overshoot when the loop closes

The datasheet's calibration curve, drawn from the cal bench's run folder of the check run of commit 1bef697, shows vref rising to near avdd for about 1 us when cal falls. Read from the saved curves (cal bench, 10 us ramp; startup bench, 1 ms ramp):

| run | peak | time above 1.3 V |
|---|---|---|
| cal, tt | 3.22 V, 60 ns after cal falls | 1.0 us |
| cal, slow_cold | 2.93 V | 1.1 us |
| cal, fast_hot (3.6 V) | 3.48 V | 0.96 us |
| startup, tt | 2.80 V | 0.5 us |
| startup, slow_cold | 2.82 V | 0.8 us |
| startup, fast_hot | 2.88 V | 0.35 us |

vref then settles within 1 mV by 103.4 us at every corner, so the settle row is met, and no row of the specification limits the overshoot. The cause read from circuits/dryref_amp.sp: while cal is high the amplifier's output node out is the comparator's output and sits at a rail, and the switch s_out joins it to vref when cal falls, so vref starts from out's level and the loop pulls it back. The runs did not separate this from the loop's own slewing. A circuit whose vref input cannot take avdd for a microsecond needs a fix here (for example out released to its closed-loop level before s_out closes); none has been made, and the overshoot is stated in the datasheet.

## Stretch temperature coefficient

The stretch row of 30 ppm/C is missed at tt (34.8 ppm/C) and fast_hot (48.4 ppm/C) and met at slow_cold (12.2 ppm/C), in the check runs of commits 1bef697 and 2a5fe9d. A stretch row gates nothing. The tc curves of the datasheet (doc/img/vref_temperature.png) show the cause: at tt and fast_hot vref falls all the way from -40 to 85 C (1222.7 to 1217.4 mV at tt), so the slope's zero lies below -40 C and the PTAT share is short of the centred value, while at slow_cold the curve peaks near -15 C. Raising R2/R1 moves the zero up. By the design review's 0.22 mV/K for a whole R2 unit, one of today's half units moves the slope at vref by about 0.11 mV/K, which is more than the 0.04 mV/K mean slope left at tt; a finer step (for example through R1's count as well) was not looked for. No attempt at the stretch goal has been made, so none is recorded.
