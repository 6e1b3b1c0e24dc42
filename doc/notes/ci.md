# CI run time

## The cost of a CI run

The CPU time of a run is set by the number of time points that ngspice takes on the whole circuit, at about 20 to 35 ms a point with eight runs side by side. `perf` on a 8 us calibrating transient put 53% of the time in ngspice itself (mostly the 612 VBIC instances of the npn13G2 and the linear solver), 23% in the PSP MOS model and 14% in the math library. Three things set the number of points.

- Each clock edge of a run with the logic acting costs about 135 points: the restarts at the pulse's corners, the picosecond steps of the latches' low-voltage inverters, and about 60 points of the co-simulated logic's event at the edge (a bench of the two latches and the logic alone gave 2910 points in 100 us with the logic and 1728 without it). A clock with smooth edges, a digital clock for the logic, the logic's event moved off the edge and trtol of 20 or 50 did not lower it.
- A step of the trim code costs 250 to 600 points (level shifters, DAC switches, the comparator's output swing and the first stage's settling).
- The step limit of a run applies to the whole run, because ngspice keeps it across `stop` and `resume`; an `option` given at a pause does not change chgtol either. The limits of 10 to 50 ns that keep the ramps of cal, tc, trim, loadstep and calmodel through the npn13G2 stall (doc/notes/core.md) set a floor of 20 to 100 points a microsecond.

A `perf` profile of one calmodel sample at the default charge tolerance (attempt 7) put 25% of the time in the PSP model of the 174 MOS (its eval, setup and load), 19% in the math library (mostly pow) and 48% in ngspice itself, which includes the 612 VBIC instances and the KLU solver. The same sample without the arrays' 100 dummy npn13G2, whose terminals all sit on vss, ran 52.6 s against 53.3 s, so the number of npn13G2 units is not the lever that it seemed.

The charge tolerance was the lever. The benches had run at chgtol=1e-16, against ngspice's default of 1e-14, since it cured stalls at slow_cold. With 1e-14 the same edges take 61% fewer points (1131 against 2910 in the bench above), and the figures of cal, startup, trim, tc and calmodel came out equal to the 1e-16 runs in every printed digit, at every corner where the run went through. At 1e-14 some runs stall in the ramp, between 3 and 12 us (cal at tt, tc, trim at -40 and 85 C, loadstep at slow_cold), so benches/retry.tcl now takes a charge tolerance with each step limit of its list and falls back to the limits that ran before; a stall in the ramp costs a few seconds. At 1e-15, startup stalled at fast_hot at 642 us, so startup goes from 1e-14 straight to 1e-16.

Where a step limit or ngspice's default limit sets the count, the points are a floor that the circuit does not ask for. `tran TSTEP TSTOP` without a limit takes the smaller of TSTEP and a fiftieth of the run as its limit, so lsup's `tran 1n 30u` ran 30,000 steps and its `tran 20n 1.1m` 55,000; loadstep at a 20 ns limit over 120 us and trim at 50 ns over 297 us ran within a few percent of their floors (6,266 points against 6,000, 9,526 against 5,940 plus the code steps). A profile of one calmodel sample at a 200 ns limit (2,427 points, 13,070 Newton iterations, 760 rejected steps, 56 of 84 s in loading the matrix) put 450 points in the 2 us supply ramp, 50 points in each quiet 10 us, and about 150 to 300 at each code change, 60 of them in the 2 ns in which the level shifters and the DAC switches turn over.

The charge tolerance also decides what the step control sees. Each capacitor's charge error is held under reltol times the larger of its charge and chgtol (besides a tolerance on its current), so at 1e-14 C a femtofarad node that swings 1 V is watched ten times more loosely than its own charge asks. The latch benches had held the step at 1 ns (doc/notes/latch.md); at 1e-16 the steps shrink by themselves where the latch switches, and they run at 20 and 200 ns with the same decisions. Small ringing on a large level is likely watched loosely for the other reason, the relative term: a load step's ringing of 0.2 mV on vref is under two parts in 10,000 of its 1.22 V, near reltol, so loadstep keeps its 20 ns limit (at 200 ns its ring ratio read 0.068 against 0.060).

The same work costs different CPU time from one run to the next on this machine. `.ci/run` on clean clones of commits 8f8e88b, ed1b8e7 and 5e09518, whose benches are the same (the later two add notes and comments), took 138.9, 186.1 and 162.4 CPU-minutes and 19.7, 26.1 and 22.7 minutes, with the same limits used in every run and the same number of points in each (13,075 in startup at tt, 2,100 in calmodel's sample 1): every bench ran 15 to 35% slower in the second and third runs. No other job ran beside them (vmstat in the third showed eight running processes, 99% user time and no steal), so the spread is the machine's. On a faster day the same benches took 108.2 CPU-minutes (the `.ci/run` of commit 4719113, whose benches are those of 10a4f83, in the section on commit 0d18fb0): the same work has taken 108 to 186 CPU-minutes. A single check run therefore tells the budget to within about a third either way.

ngspice's `meas` keeps seven significant digits (1.227551e+00), so a difference of two readings of vref is good to about 1 uV; the benches read small differences on a signal less a constant, as loadstep's drift check does.

## Attempts

| attempt | what changed | what it gave |
|---|---|---|
| 1, commit 598ac6c | KLU in the transient benches; cal to 170 us, startup to 1100 us, loadstep to 120 us, trim to 8 us a code from 40 us (each with a check that vref or the trip point has settled where it is read); tc's calibrating transient at a 50 ns step limit; calmodel at the logic's timing with fixed codes and a closed loop of three codes instead of a second search; the DAC faults aimed at the dac block bench | `signoff run signoff/dryref.toml` on a clean clone while up to eight other runs shared the machine: 2798 s wall, 278 CPU-minutes. KLU gave the same figures and 10 to 30% less time in cal and startup; tc at slow_cold failed, its dc sweep with KLU ending in 'timestep too small' at 85 C, so tc went back to the sparse solver; calmodel's sample 4 had no first-stage reading in its window (doc/notes/calmodel.md). The faults were caught in 17 s. calmodel took about 3 minutes a sample and startup about 17 minutes a corner |
| 2, commit dd8cc2f | the charge tolerance above, with cal and startup through benches/retry.tcl; startup to 1060 us; loadstep at a 20 ns step limit first; calmodel's code 16 on the dvdd ramp and one fixed-code period fewer | `.ci/run` on a clean clone with an empty HOME and a copy of shared/ beside it: exit 0 after 1980 s wall, 213.6 CPU-minutes (12756 s user, 61 s system). SIGNOFF PASS for dryref (43 of 43 items in 1873 s, the three faults caught in 14 s) and for the three drawn blocks, and the lock compared equal. For the last 15 minutes of it the machine also ran up to eight test runs of attempt 3, so both times are high. startup took 438 to 471 s a corner (from about 1100 s) and cal 161 to 270 s |
| 3, commit 234ef66 | calmodel and tc at a 200 ns step limit first, with breakpoints at each code change and 10 ns after it (a step as long as the limit across the trim pins' 10 ns edge had stalled xq3 at 60 and 70 us); trim tries 1e-15 before 1e-16 | `.ci/run` as above, with no other job on the machine: exit 0 after 1660 s wall, 202.1 CPU-minutes (12067 s user, 61 s system). SIGNOFF PASS for dryref (43 of 43 items in 1549 s, the faults caught in 18 s) and for the three drawn blocks, the lock equal. calmodel took 94 minutes of run time, 78 to 350 s a sample: 20 of the 30 samples stalled in the supply ramp at the first limit, 6 to 11 us in, and ran at 50 ns, some at 1e-15 or 1e-16 after three or four stalls. Samples that ran at the first limit took 80 to 110 s |
| 4, commit 1b71031 | calmodel's supplies ramped over 2 us instead of 20 us: of four samples that had stalled at every limit in their ramp, three ran through it at 200 ns and 1e-14 | the check run below |
| 5, commit 8f8e88b | tc, trim and loadstep ramp their supplies over 2 us, as calmodel does; loadstep's edges at 25 and 45 us with 20 us windows (a 65 us run instead of 120 us), with a check that vref moves by less than 5 uV over the 5 us before each edge and before each window's end; step limits raised where a fixed limit or the print step had set the count: trim 200 ns first (from 50), cal 200 ns (100), startup 1 us (500 ns), calmodel 500 ns (200), lsup 20 and 200 ns (the 1 and 20 ns print steps); latch and latch_ramp at chgtol 1e-16 with 20 and 200 ns limits (from 1 and 20 ns at the default); loop's seeding transient 40 us on a 2 us ramp (80 us on 10 us); calmodel's retry list changes the charge tolerance before the limit, since a ramp stall comes at the same time at every limit | the check run below: 138.9 CPU-minutes and 19.7 minutes on eight cores. Trials before it, `signoff sim` of one bench: tc ran at its first limit at every corner and supply (slow_cold 200 s against 521 s at 10 ns) with every figure equal; trim at 200 ns gave the figures of the 50 ns runs; loadstep at slow_cold ran at 20 ns and 1e-14 where it had needed 10 ns and 1e-16 (ring ratio 0.0535 against 0.0523); the latch bench took 27 s for the three corners against 145 s a corner, every decision right at the three corners and the four crossings; calmodel samples 1 to 6 at 500 ns gave every printed figure of the 200 ns runs with 13% fewer points. Tried and not kept: a 200 ns limit for loadstep (ring ratio 0.068 against 0.060, above); the bias_kick bench at 200 ns (9,200 to 9,900 points against 7,500 at 20 ns); calmodel's supplies over 1 us (more points than over 2 us, and stalls at 50 and 100 us); loop's operating point always from the seed (the seeded operating point at tt took more than 4.5 minutes, where the whole run from ngspice's own start takes about 110 s) |
| 6, commit 10a4f83 | loop and psrr with KLU; benches/retry.tcl runs their seeded operating point with the sparse solver, because KLU refuses a nodeset on some nodes ('KLU mode cannot create a new element'), and tests that it drops klu from that deck alone; cal and calmodel try a charge tolerance of 4e-15 before 1e-15 after a stall in the ramp | the check run below: 149.8 CPU-minutes and 21.3 minutes on eight cores, on a day when the machine ran slower (below). `signoff sim` of one bench before it: loop took 85, 135 and 62 s at tt, slow_cold and fast_hot (129, 298 and 117 s in the check run of 8f8e88b) and psrr 58, 49 and 40 s (68, 64 and 102 s), every figure equal; at slow_cold loop's own start failed in 33 s instead of 144. Four of the five calmodel samples that had stalled in the ramp at 1e-14 ran through at 4e-15 with a quarter fewer points than at 1e-15 and the same figures to six digits; cal at tt ran at 4e-15 in 196 s (253 s at 1e-15), settled at 103.36 us against 103.25. Tried and not kept: tc with KLU (its temperature sweep failed at 85 C at slow_cold, as in attempt 1); calmodel at 2e-14 after a stall (all five stalled again); `.options maxord=3` in calmodel (the same number of points to the last; whether ngspice took the option was not checked) |
| 7, commit fbc8f79 (notes in 0d18fb0) | calmodel leaves the fifth trial's code on the pins instead of setting the end code 31 where the calibration code is under 26, since that reading lies past the model's window (doc/notes/calmodel.md); startup's clock has 1 ns edges instead of 10 ns | the check run below: 107.9 CPU-minutes and 15.7 minutes on eight cores; the same `.ci/run` of commit 4719113 (attempt 6's benches) right after it took 108.2 CPU-minutes, so on that day the saving was within the spread between two runs (startup 16.8 against 18.8 minutes, calmodel 41.7 against 43.0, trim, unchanged, 7.9 against 6.9). The counts show it: `signoff sim` of one bench before it: calmodel samples 1 to 8 gave the same codes and errors, and the four samples of the upper half ran 69 to 72 s against 75 to 89 s; a 200 us piece of startup at tt took 8,903 Newton iterations with 1 ns edges against 10,319 with 10 ns (1,949 and 2,056 accepted points), and the three whole startup runs printed the figures of the 10 ns runs (tt equal in every digit, vce_peak_v at slow_cold 1.33346 against 1.333). Tried and not kept: calmodel from the operating point with the supplies up instead of the ramp (two of eight samples found no operating point, after gmin and source stepping, and where it converged it took 12 s of gmin stepping, about what the ramp costs; the figures were equal where it ran); trim as a dc sweep of the code in the closed loop (slower than the transient: every code went through gmin stepping, and none of the three temperatures had finished after 3.5 minutes); the charge tolerance 1e-13, trtol 20, trapezoidal integration, and 1, 30 or 100 pF instead of 10 pF on calmodel's trim pins (each stalled in the supply ramp in six of seven samples or in the one tried); trim at a 500 ns limit (10% less time at 27 and 85 C, two more stalls at -40 C, the same figures); 1 ns clock edges in cal: its settling time moved by 10 us, one clock period, at slow_cold and fast_hot (113.4 and 112.8 us), likely because the bench releases reset at 20 us, on a clock edge, and the faster edge now passes before the reset does; cal keeps its 10 ns edges (in startup the logic waits for ready, hundreds of microseconds later, and its figures did not move); the bias_kick bench at the default charge tolerance (9,595 steps against 14,255 at tt, the same kick currents, but a stall in xq1 at 10.3 us at slow_cold; the deck runs without the retry runner); the 100 dummy npn13G2 of the core arrays cost nothing measurable (a sample without them ran 52.6 s against 53.3 s) |

## Check run of commit 7f2ee43

`.ci/run` on a clean clone of commit 7f2ee43 with an empty HOME and a copy of shared/ beside it, with no other job on the machine, timed as `command time -f "%e %U %S" bash .ci/run`: exit 0 after 938 s wall (15.6 minutes), 6075 s user and 39 s system, so 101.9 CPU-minutes. SIGNOFF PASS for dryref (44 of 44 items, the three faults caught in 14 s) and for the three drawn blocks, the lock compared equal, and the clone's tree clean afterwards. Its values.csv equals that of the check run of commit c4286cd below in every figure but three at slow_cold, where loop and psrr took their operating point at gmin 1e-12 instead of from the seed: PSRR 47.3937 against 47.3935 dB, phase margin 105.520 against 105.531 degrees, gain margin 17.0926 against 17.0929 dB.

The same `.ci/run` of commit c381e0c as the day's baseline, started at 00:01 on 2026-12-28, 27 minutes before the run above: exit 2 after 689 s wall, 4843 s user and 31 s system, so 81.2 CPU-minutes. Its dryref run met its own 43 items and caught its three faults, and failed the lock check, because the locked limits now hold trim_span and trim_step at every corner. The run above took 1.25 times its CPU time.

Before it, the check run of commit c4286cd (23:43 on 2026-12-27, right before the baseline) ended SIGNOFF PASS with 44 of 44 items and the faults caught, after 1045 s wall and 112.3 CPU-minutes (6695 s user, 43 s system), 1.38 times the baseline and over the budget. The loop and psrr operating points at slow_cold had come from the seed, and tc at tt and 3.6 V had stalled four times before it ran at a 10 ns limit. Commit 0e97e2f added the runner's second gmin and tc's 200n/4e-15 limit (doc/notes/calmodel.md, doc/notes/core.md). Run side by side on the idle machine, the startup deck at tt of the baseline's circuit and of the kept circuit took 247 s and 241 s for 12,424 and 12,654 points, so the enlarged mirror costs no time a point. The check run of commit 0361fe1 before that was stopped after about 21 minutes, with tc's sweep at slow_cold in gmin stepping for 17 minutes; commit c4286cd mended it.

The README's two commands on fresh clones of commit 85b8bc1 with an empty HOME and a copy of shared/ beside each: in /tmp/NewUser2/Dryref, a path with capital letters, `make test` stopped in `make test-cosim` (final code 0, done never rose), and in /tmp/NewUser/Dryref `make cal` ended with exit 2 after 75 s at code 0 and vref 1.26694 V, because ngspice lowercases the path of the co-simulation's vvp and did not open it (not mended; see the check run of commit 28ffffe below). In /tmp/newuser/dryref `make cal` ended with exit 0 and met every cal row at tt (vref 1.22093 V, code 16, settled 103.68 us, 37.47 uA).

Run time of each bench, from the files in its run folders:

| bench | runs | 7f2ee43, minutes | c4286cd, minutes | c381e0c, minutes |
|---|---|---|---|---|
| calmodel | 30 | 38.3 | 38.5 | 34.0 |
| trim | 5 (3 on c381e0c) | 13.2 | 14.4 | 5.5 |
| startup | 3 | 13.0 | 14.1 | 12.3 |
| tc | 6 | 12.0 | 15.0 | 9.2 |
| cal | 3 | 6.5 | 8.2 | 5.9 |
| loadstep | 3 | 3.2 | 3.1 | 1.9 |
| loop | 3 | 2.6 | 3.4 | 2.5 |
| bias_kick | 3 | 2.0 | 1.7 | 1.7 |
| psrr | 3 | 1.7 | 3.9 | 1.2 |
| modeltc | 1 | 1.6 | 1.7 | 0.8 |
| flow | 1 | 1.4 | 1.4 | 1.2 |
| lsup | 3 | 1.3 | 1.1 | 1.2 |
| latch_ramp, latch | 6 | 1.8 | 1.7 | 1.6 |
| dac, bias, bias_ramp, bias_temp, logic | 13 | 1.0 | 0.9 | 0.9 |
| spec check, all benches | 83 (81 on c381e0c) | 99.4 | 109.2 | 80.0 |

## Check run of commit 28ffffe

`.ci/run` on a clean clone of commit 28ffffe with an empty HOME and a copy of shared/ beside it, with no other job on the machine, timed as `command time -f "%e %U %S" bash .ci/run`: exit 0 after 860 s wall (14.3 minutes), 4502 s user and 30 s system, so 75.5 CPU-minutes. SIGNOFF PASS for dryref (43 of 43 items in 789 s; the three faults caught in 13 s) and for dryref_qpair, dryref_rptat and dryref_inpair; the lock check compared equal. The project tests passed (logic 1795 checks and 41 cases, calmodel 40, modeltc 53, flow 30, measure 161, retry 45, rule measure 53), and the clone's tree was clean afterwards.

Right after it, the same `.ci/run` of commit c381e0c as the day's baseline: exit 2 after 549 s wall, 3971 s user and 26 s system, so 66.6 CPU-minutes. Its dryref run met its own 43 items (511 s) and caught its three faults, and failed the lock check, because the locked limits now hold trim_span and trim_step at every corner; `make signoff` stops there, so the three drawn blocks' configurations, about 20 s of wall time in the run above, did not run. The check run took 1.13 times the baseline's CPU time. An earlier `.ci/run` of c381e0c on the same day, in the same way, took 70.7 CPU-minutes (584 s).

Run time of each bench in the two runs, from the files in its run folders:

| bench | runs, 28ffffe | 28ffffe, minutes | c381e0c, minutes | step limit and charge tolerance used, 28ffffe |
|---|---|---|---|---|
| calmodel | 30 | 27.1 | 27.2 | 500 ns and 1e-14 in 25 samples, 4e-15 in 5 (c381e0c: 23, 4, and 1e-15 in 3) |
| startup | 3 | 11.5 | 9.9 | 1 us and 1e-14 |
| tc | 6 | 11.3 | 7.7 | 200 ns and 1e-14 |
| trim | 5 (3 on c381e0c) | 11.1 | 4.6 | 200 ns and 1e-14; 50 ns at -40 C after five stalls (c381e0c: 100 ns after two) |
| cal | 3 | 5.3 | 4.4 | 200 ns and 1e-14; 4e-15 at tt after a stall in the ramp |
| loop | 3 | 1.5 | 2.3 | |
| loadstep | 3 | 1.7 | 1.7 | 20 ns and 1e-14 |
| bias_kick | 3 | 1.5 | 1.5 | |
| flow | 1 | 1.2 | 1.2 | |
| psrr | 3 | 1.1 | 1.0 | |
| lsup | 3 | 1.1 | 1.1 | |
| modeltc | 1 | 0.9 | 0.8 | |
| latch_ramp, latch | 6 | 1.4 | 1.4 | |
| dac, bias, bias_ramp, bias_temp, logic | 13 | 0.9 | 0.8 | |
| spec check, all benches | 79 | 77.6 | 65.6 | |

The locked trim rows at slow_cold and fast_hot add two trim runs, 3.4 minutes. The trim at -40 C at tt stalled five times in its ramp, one of them at 192 us (attempt 2, 200 ns and 1e-15), before 50 ns and 1e-16 ran through.

The same `.ci/run` of commit 03227f4 (28ffffe with notes only) at the end of the day: exit 0 after 829 s wall (13.8 minutes), 4549 s user and 31 s system, so 76.3 CPU-minutes, 1.15 times the baseline above; SIGNOFF PASS for dryref (43 of 43, faults 3 of 3) and the three drawn blocks, values.csv equal line for line to that of 28ffffe, and the clone's tree clean afterwards. The commit that adds this paragraph changes notes only and was not run through `.ci/run` again.

The README's two commands on fresh clones with an empty HOME: in /tmp/NewUser/Dryref, a path with capital letters, `make test` stopped in `make test-cosim` (final code 0, done never rose) and `make cal` ended with exit 2 after 69 s at code 0, because the co-simulation's vvp was not opened (below). In a lower-case path `make cal` ended with exit 0 after 102 s: vref 1.22091 V, code 16, settled at 103.71 us, 37.70 uA.

Two check runs came before this one on the same day, and their failures were mended:

- Commit 05cdec8: exit 2 after 976 s, 94.8 CPU-minutes (1.34 times the first baseline of the day). dryref met its 43 items, but the planted fault dac_steering_swapped was not caught: in its copy the dac bench stalled at slow_cold ('timestep too small' at 6.3 us), so no item went from pass to fail. tc took 20.9 minutes, its closed-loop sweep 577 s at slow_cold with avdd at 3.6 V and 180 s at fast_hot (73 and 74 s on c381e0c). Commit a907473 gave the dac bench a 50 ns step limit with itl4=200, and tc's sweep a nodeset on vref.
- Commit 4348b6d (a907473 with calmodel's slope corrected): stopped after 17 minutes, with tc at slow_cold in dynamic gmin stepping at the first point of its sweep for more than 14 minutes, after its calibrating transient. Commit 28ffffe gave the sweep nodesets on eight more nodes (doc/notes/core.md).

The `.ci/run` of commit 05cdec8 was first started from a folder whose path had a capital letter, and stopped at once in `make test-cosim` with final code 0: ngspice lowercases the vvp's path that `make rtl` writes into a .param string, so the co-simulation does not open it. It ran from a lower-case path. That fault is not mended by these commits.

## Check run of commit 0d18fb0

`.ci/run` on a clean clone of commit 0d18fb0 (attempt 7) with an empty HOME and a copy of shared/ beside it, with no other job on the machine, timed as `command time -f "%e %U %S" bash .ci/run`: exit 0 after 943 s wall (15.7 minutes), 6427 s user and 49 s system, so 107.9 CPU-minutes. SIGNOFF PASS for dryref (43 of 43 items in 825 s; the three faults caught in 15 s) and for dryref_qpair, dryref_rptat and dryref_inpair; the lock check compared equal. The project tests passed (logic 1795 checks and 41 cases, calmodel 40, modeltc 53, flow 30, measure 161, retry 45, rule measure 53).

Right after it, the same `.ci/run` on a clean clone of commit 4719113, whose benches are those of attempt 6 (10a4f83), in the same way: exit 0 after 934 s wall (15.6 minutes), 6446 s user and 47 s system, so 108.2 CPU-minutes, SIGNOFF PASS for dryref (43 of 43) and the three drawn blocks. The two runs' values.csv are equal line for line, and equal the figures of the check run of commit 10a4f83 that README and the datasheet give. The machine ran faster on this day than in any check run recorded here: tc, trim, loadstep, bias_kick, lsup and latch, which attempts 6 and 7 left as they were, ran 9 to 26% faster in the run of 4719113 than in the check run of commit 8f8e88b.

Run time of each bench in the two runs, from the files in its run folders:

| bench | runs | 0d18fb0, minutes | 4719113, minutes | step limit and charge tolerance used, 0d18fb0 |
|---|---|---|---|---|
| calmodel | 30 | 41.7 | 43.0 | 500 ns and 1e-14 in 23 samples, 4e-15 in 4 and 1e-15 in 3 (4719113: 24, 4 and 2); the end code read in 11 samples |
| startup | 3 | 16.8 | 18.8 | 1 us and 1e-14 |
| tc | 6 | 12.8 | 12.4 | 200 ns and 1e-14 |
| trim | 3 | 7.9 | 6.9 | 200 ns and 1e-14; 100 ns at -40 C after two stalls in the ramp |
| cal | 3 | 7.5 | 7.2 | 200 ns and 1e-14; 4e-15 at tt after a stall in the ramp |
| loop | 3 | 3.6 | 3.6 | |
| loadstep | 3 | 2.8 | 2.7 | 20 ns and 1e-14 |
| bias_kick | 3 | 2.3 | 2.0 | |
| flow | 1 | 1.7 | 1.6 | |
| psrr | 3 | 1.6 | 1.7 | |
| lsup | 3 | 1.4 | 1.2 | |
| modeltc | 1 | 1.1 | 1.1 | |
| latch_ramp, latch | 6 | 1.8 | 1.7 | |
| dac, bias, bias_ramp, bias_temp, logic | 13 | 1.0 | 1.0 | |
| spec check, all benches | 77 | 104.3 | 104.8 | |

Benches that neither commit changed moved by up to 15% between the two runs (trim 7.9 against 6.9, bias_kick 2.3 against 2.0), so attempt 7's saving does not show in one pair of runs; its counts do (attempt 7 above). In the run of 0d18fb0, calmodel's sample 16 stalled at 1e-14 at 100.007 us, at the hand-over, where it had run through in the bench before (its trajectory now holds the fifth trial's code from 90 us), and ran at 1e-15: one more whole sample run. The hand-over is the next issue's.

A last `.ci/run` in the same way on a clean clone of commit c259256 (the notes of these runs added to 0d18fb0): exit 0 after 870 s wall (14.5 minutes), 6015 s user and 44 s system, so 101.0 CPU-minutes, SIGNOFF PASS for dryref (43 of 43 items in 768 s, the three faults caught in 15 s) and the three drawn blocks, values.csv equal line for line to that of 0d18fb0, and the clone's tree clean afterwards. The README's main job, `make cal`, on a fresh clone of commit c259256 with an empty HOME and a copy of shared/ beside it: exit 0 after 187 s, every cal row met at tt (vref 1.22059 V, code 16, settled 103.36 us, 35.64 uA).

All three runs are within 30 minutes on eight cores and 150 CPU-minutes, with 42 to 49 CPU-minutes to spare on this day. The same work has taken 108 to 186 CPU-minutes on this machine; held to two cores on a slow day (the run of commit c808c3d below), 151 CPU-minutes took 76.8 minutes of wall time, so the slowest run measured, 186 CPU-minutes, would take about 95 of CI's 120 minutes on two cores, if wall time on two cores follows CPU time as it did there. What is left, and why, is as after attempt 6 (below): calmodel, startup and tc are two thirds of the total and near their floors in this form.

## Check run of commit 10a4f83

`.ci/run` on a clean clone of commit 10a4f83 with an empty HOME and a copy of shared/ beside it, with no other job on the machine (vmstat: eight running processes through the spec check), timed as `command time -f "%e %U %S" bash .ci/run`: exit 0 after 1279 s wall (21.3 minutes), 8924 s user and 61 s system, so 149.8 CPU-minutes. SIGNOFF PASS for dryref (43 of 43 items in 1150 s; the three faults caught in 19 s) and for dryref_qpair, dryref_rptat and dryref_inpair; the lock check compared equal. The project tests passed (logic 1795 checks and 41 cases, measure 153 cases, retry 45, calmodel 36, modeltc 53, flow 30, rule measure 53). Of the 162 figures in values.csv, 160 equal those of the check run of commit 8f8e88b: cal's settling at tt is 103.36 us (103.25 us; the run stalled in the ramp at 1e-14 and ran at 4e-15 instead of 1e-15) and the phase margin at fast_hot 97.807 degrees (97.8071, now with KLU).

The machine ran slower than in the check run of 8f8e88b: startup's three runs, which no change of this attempt touched, took 481 to 521 s against 422 to 457 s. Run time of each bench:

| bench | runs | minutes | a run | step limit and charge tolerance used |
|---|---|---|---|---|
| calmodel | 30 | 59.8 | 97 to 217 s | 500 ns and 1e-14 in 24 samples; 500 ns and 4e-15 in 4 and 500 ns and 1e-15 in 2, after a stall |
| startup | 3 | 24.9 | 481 to 521 s | 1 us and 1e-14 |
| tc | 6 | 17.4 | 158 to 214 s | 200 ns and 1e-14 |
| trim | 3 | 10.9 | 189 to 272 s | 200 ns and 1e-14; 100 ns at -40 C after two stalls in the ramp |
| cal | 3 | 9.3 | 161 to 229 s | 200 ns and 1e-14; 4e-15 at tt after a stall in the ramp |
| loop | 3 | 5.1 | 67 to 170 s | KLU; the seeded operating point at slow_cold (seed at 100 ns) |
| loadstep | 3 | 4.0 | 70 to 89 s | 20 ns and 1e-14 |
| bias_kick | 3 | 2.8 | 54 to 58 s | |
| psrr | 3 | 2.4 | 45 to 54 s | KLU |
| flow | 1 | 2.0 | 123 s | |
| lsup | 3 | 1.8 | 34 to 38 s | |
| modeltc | 1 | 1.6 | 95 s | |
| latch_ramp | 3 | 1.3 | 24 to 29 s | |
| latch | 3 | 1.2 | 22 to 25 s | |
| dac, bias, bias_ramp, bias_temp, logic | 13 | 1.4 | under 11 s | |
| spec check, all benches | 77 | 145.9 | | |

The same `.ci/run` on a clean clone of commit c808c3d (the notes of this run added to 10a4f83) held to two cores (`taskset -c 0,1`, so signoff ran two benches at a time), as on the 2-core machines that CI may run on: exit 0 after 4608 s wall (76.8 minutes, within CI's 120 with 43 to spare), 9015 s user and 64 s system (151.3 CPU-minutes), SIGNOFF PASS for dryref (43 of 43 items in 4432 s, the three faults caught in 33 s) and for the three drawn blocks. Its runs took as long one by one as those of the 8-core runs on slow days (startup 460 to 509 s), so running eight at a time on this machine does not inflate the CPU time much.

The README's main job, `make cal`, on a fresh clone of commit c808c3d (the notes of this run added to 10a4f83) with an empty HOME and a copy of shared/ beside it: it drew the three blocks and ran the cal bench at tt, exit 0 after 255 s, every cal row met (vref 1.22059 V, code 16, settled 103.36 us, 35.64 uA; 4e-15 after a stall in the ramp). The same command on commit f95a80f had passed in 311 s. Its other command, `make test`, is the check run above.

The run is within both budgets, 30 minutes on eight cores and 150 CPU-minutes, but by 0.2 CPU-minutes. Against the rerun of 8f8e88b's benches on a similarly slow day (162.4 CPU-minutes, below), attempt 6 saved about 13 CPU-minutes, mostly in loop and psrr; on the faster day of the 8f8e88b check run the same benches would come to about 130. Across the four check runs the budget held in two and was missed in two, and it leaves no room for the benches that the next issues add. What is left, and why:

- calmodel is 40% of the total. A sample that runs at its first limit takes 1,900 to 2,300 points: about 600 in the supply ramp and 150 to 300 at each of the eight code changes, 60 of them in the 2 ns in which the level shifters and the DAC switches turn over. Cutting further means fewer code changes (the end-code period, which the model needs only for trips far from codes 16, 8 and 24) or a cheaper ramp; a 1 us ramp took more points. The hand-over, where samples of earlier runs stalled, changes with the hand-over repair that comes next.
- startup's cost is its 212 clock edges at about 55 points each (13,000 points a run); the clock and the logic run through the whole 1 ms ramp, as in the IP. A 200 us piece of the bench gave 2,200 points with the logic and 1,424 with its outputs held by sources, and the same 2,200 with the logic's clock from a digital source instead of through its input bridge, so the cost is not in the clock's route into the logic.
- tc runs six times, twice at fast_hot, because the VCE row reads it at 3.6 V at every corner and fast_hot's own supply is 3.6 V; the two runs give the same figures. With KLU its temperature sweep fails at slow_cold.
- The benches that the next issues add (a brown-out bench, the loop at its largest load, a temperature sweep of each calmodel sample) are each of the size of loadstep, loop or tc.

## Check run of commit 8f8e88b

`.ci/run` on a clean clone of commit 8f8e88b with an empty HOME and a copy of shared/ beside it, with no other job on the machine, timed as `command time -f "%e %U %S" bash .ci/run`: exit 0 after 1180 s wall (19.7 minutes), 8277 s user and 55 s system, so 138.9 CPU-minutes. SIGNOFF PASS for dryref (43 of 43 items in 1060 s; the three faults caught in 22 s by dac_steering, dac_msb_step and logic_failures) and for dryref_qpair, dryref_rptat and dryref_inpair; the lock check compared equal. The project tests passed (logic 1795 checks and 41 cases, measure 153 cases, retry 39, calmodel 36, modeltc 53, flow 30, rule measure 53). The clone's tree was clean afterwards. Of the 162 figures in signoff's values.csv, 144 equal those of the check run of commit 1b71031; the 18 that moved are the settling times of cal (102.84 to 103.45 us, from 102.94 to 103.47), the load step's ring ratio (0.0535 at slow_cold, now at 20 ns and 1e-14, from 0.0523 at 10 ns and 1e-16; 0.0600 and 0.0706 elsewhere, equal within 0.0001), the latch's and the level shifter's idle currents and follow levels (within 0.02 pA and 5 mV), trim's step at 85 C in its fifth digit, and the 3-sigma figures of cal_error and precal_error in their sixth digit.

Run time of each bench, from the files in its run folders (each run is one ngspice thread, so its wall time is its CPU time within a few percent):

| bench | runs | minutes | a run | step limit and charge tolerance used |
|---|---|---|---|---|
| calmodel | 30 | 52.9 | 82 to 178 s | 500 ns and 1e-14 in 24 samples; 500 ns and 1e-15 in 6, after a stall in the ramp near 0.9 us (five samples) or at 70 us (sample 8) |
| startup | 3 | 21.9 | 422 to 457 s | 1 us and 1e-14 |
| tc | 6 | 15.2 | 127 to 198 s | 200 ns and 1e-14 at every corner and supply |
| trim | 3 | 9.3 | 158 to 229 s | 200 ns and 1e-14 at 27 and 85 C; 100 ns and 1e-14 at -40 C after two stalls in the ramp |
| cal | 3 | 9.3 | 141 to 253 s | 200 ns and 1e-14; 1e-15 at tt after a stall in the ramp |
| loop | 3 | 9.1 | 117 to 298 s | the seeded operating point at slow_cold (seed at 100 ns) |
| psrr | 3 | 3.9 | 64 to 102 s | |
| loadstep | 3 | 3.4 | 64 to 74 s | 20 ns and 1e-14 |
| bias_kick | 3 | 2.2 | 42 to 48 s | |
| flow | 1 | 1.8 | 108 s | |
| lsup | 3 | 1.6 | 31 to 34 s | |
| modeltc | 1 | 1.4 | 82 s | |
| latch_ramp | 3 | 1.1 | 19 to 27 s | |
| latch | 3 | 1.1 | 17 to 24 s | |
| dac, bias, bias_ramp, bias_temp, logic | 13 | 1.1 | under 10 s | |
| spec check, all benches | 77 | 135.3 | | |

The faults (six dac runs and one logic run), the three drawn blocks' configurations and the project's own tests add about 3.6 minutes.

The run was within 30 minutes on eight cores and within 150 CPU-minutes, with 11 CPU-minutes to spare. Reruns of the same benches on clean clones of commits ed1b8e7 and 5e09518 (notes and comments only) took 186.1 CPU-minutes and 26.1 minutes (11100 s user, 68 s system, 1567 s wall) and 162.4 CPU-minutes and 22.7 minutes (9682 s user, 62 s system, 1363 s wall), SIGNOFF PASS in both, with the same limits used and the same number of points in each run (the cost of a CI run, above).

## Check run of commit 1b71031

`.ci/run` on a clean clone of commit 1b71031 with an empty HOME and a copy of shared/ beside it, with no other job on the machine: exit 0 after 1517 s wall (25.3 minutes), 10723 s user and 61 s system, so 179.7 CPU-minutes, over the budget. SIGNOFF PASS for dryref (43 of 43 items in 1390 s, the three faults caught in 16 s) and for the three drawn blocks; the lock compared equal. By bench, in minutes of run time: calmodel 61.7 (89 to 292 s a sample; 7 of 30 fell back to 50 ns after a stall), tc 24.5 (slow_cold at 10 ns after three stalls in its 20 us ramp, 430 to 520 s), startup 23.7, trim 13.8, loop 10.8, cal 9.6, loadstep 8.5, latch 7.3 (1 ns limit), lsup 5.0 (1 ns print step), psrr 3.7, bias_kick 2.4, flow 1.9, latch_ramp 1.8, modeltc 1.2, the block benches 1.3; 177.2 in all.

## Check run of commit 2a5fe9d

A check run of `.ci/run` on a clean clone of commit 2a5fe9d with an empty HOME, with no other job on the machine, ended with exit 0 after 48.4 minutes (`make test` 2901 s, 269 CPU minutes). SIGNOFF PASS for dryref (40 of 40 items in 2445 s, three faults caught in 389 s) and for the three drawn blocks. Every figure equals that of the check run of commit 1bef697 below. The clone's tree was clean afterwards, so the measure tests no longer leave curve files in it.

## Model, logic and flow benches added (commit 1bef697)

A check run of `.ci/run` on a clean clone of commit 1bef697 with an empty HOME ended with exit 0 after 53.5 minutes (`make test` 3207 s, 291 CPU minutes). For its first 12 minutes the machine also ran two trim runs that were not part of it. SIGNOFF PASS for dryref: the spec check passed 40 of 40 items in 2710 s, and the fault run caught all three planted faults in 429 s (dac_steering_swapped by tc_code, dac_msb_eight_units by trim_span, sar_last_bit_untested by logic_failures). SIGNOFF PASS for dryref_qpair, dryref_rptat and dryref_inpair. The clone had no ../shared, so its lock check was not applicable there. The new benches took 87 s (flow), 62 s (modeltc) and under 1 s (logic); calmodel's model half adds about 2 s to a sample (178 to 352 s). startup (1098 to 1421 s, started 20 minutes into the spec check) again set the end of the spec check. The fault run grew from 224 to 429 s with the trim run of the DAC fault.

## Searches by successive approximation (commit bdddfa6)

calmodel and tc no longer walk the 32 codes. Each pauses its transient at the end of each trial code and sets the next code of a successive approximation, as the logic does (doc/notes/calmodel.md): calmodel's transient is 198 us instead of 516 us and tc's calibration-state transient 90 us instead of 200 us, with every row as before. A check run of `.ci/run` on a clean clone of commit bdddfa6 with an empty HOME ended with exit 0 after 51 minutes (`make test` 3077 s, 275 CPU minutes against 544 before). During the run the machine also ran, at times, up to two single-thread jobs that were not part of it (a flow run of about 90 s, twice, and a logic run). SIGNOFF OPEN for dryref: the spec check passed 33 of 40 items in 2777 s, and only the pending rows failed; the fault run took 224 s (from 900 s) and caught the DAC fault. SIGNOFF PASS for dryref_qpair, dryref_rptat and dryref_inpair. The clone had no ../shared, so its lock check was not applicable there. Wall time of each run, from the files in its folder:

| bench | runs | time a run |
|---|---|---|
| startup | 3 | 1143 to 1559 s |
| cal | 3 | 449 to 650 s |
| trim | 3 | 407 to 447 s |
| tc | 6 | 267 to 383 s (445 to 1441 s before) |
| loadstep | 3 | 244 to 309 s |
| calmodel | 30 | 165 to 339 s (530 to 796 s before) |
| loop (296 s at slow_cold, with the seed) | 3 | 84 to 296 s |
| latch | 3 | 112 to 116 s |
| psrr and the block benches | 3 each | under 80 s |

CI is still not near 30 minutes. The longest bench is startup, whose three runs take up to 26 minutes each, and signoff starts them 20 minutes into the spec check: it takes the runs in the order of the rows in the locked limits, which puts the 30 calmodel samples, cal, tc, psrr and loop ahead of startup, and the spec check ended when the tt start-up run did, 2765 s in. With startup started first, the same runs would fit in about 32 minutes on 8 cores. What is left to cut is startup's own cost (1.3 ms of transient with the logic co-simulated), which has not been tried. This is the third recorded attempt at the CI time, after the two below.

## Seeded operating points, trim through the runner (commit 4d29829)

A check run of `.ci/run` on a clean clone of commit 4d29829 with an empty HOME ended with exit 0 after 88 minutes (`make test` 5292 s; 544 CPU minutes for the whole run). SIGNOFF OPEN for dryref: the spec check passed 33 of 40 items in 4323 s, and only the pending rows failed; the fault run took 900 s, and the DAC fault was caught (tc_code read 31 at every corner; at slow_cold the patched tc stalled once at 10 ns and ran at 7 ns). SIGNOFF PASS for dryref_qpair, dryref_rptat and dryref_inpair. The clone had no ../shared, so its lock check was not applicable there. The project tests passed: logic 1795 checks, 78 measurement cases, 31 runner cases, 53 rule-measure cases. The loop bench's operating point converged from the seed at slow_cold (second step limit, 50 ns) and from ngspice's own start at tt and fast_hot; psrr's converged from ngspice's own start at all three. Wall time of each run, from the files in its folder:

| bench | runs | time a run |
|---|---|---|
| startup | 3 | 961 to 1366 s |
| tc | 6 | 445 to 1441 s |
| calmodel (three of 30 samples stalled once at 50 ns and ran at 20 ns) | 30 | 530 to 796 s |
| cal | 3 | 523 to 720 s |
| trim (through the runner, first limit everywhere) | 3 | 276 to 305 s |
| loadstep | 3 | 212 to 247 s |
| loop (215 s at slow_cold, with the seed) | 3 | 67 to 215 s |
| latch (now at a 1 ns step limit) | 3 | 107 to 112 s |
| psrr and the other block benches | 3 each | under 85 s |

calmodel's 30 samples remain most of CI's CPU time. One attempt to cut it: the runner's first step limit raised from 50 to 100 ns (`signoff sim signoff/dryref.toml calmodel --corner tt --samples 7`, eight runs side by side). The seven samples took 9 to 10 minutes each, no less than at 50 ns, so ngspice's own step control and not the limit sets the cost; samples 2 and 3 found codes 16 and 17, as at 50 ns, and the limit list went back to 50, 20 and 35 ns. A second attempt, run after the check run above and not kept in the bench: the closed-loop walk at 5 us a code from 230 us (390 us of transient instead of 516 us). In seven samples and the sample without mismatch at tt, the bench refused every run: the amplifier input still moved by 0.017 to 0.032 mV between 1.9 and 4.9 us into a code, against the 0.005 mV the bench allows, where 8 us codes gave 0.00003 to 0.00024 mV between 4.9 and 7.9 us in the same seven samples of the check run. The walk stays at 8 us a code. CI is not near 30 minutes (88 minutes in the check run above); calmodel's cost is set by its transient's length and ngspice's own steps, and a cheaper form of its closed-loop search is still to be found.

## Start-up leak, calmodel on transistors (commit a915e02)

A check run of `.ci/run` on a clean clone of commit a915e02 with an empty HOME ended with exit 0 after 4552 s: SIGNOFF OPEN for dryref (only the pending rows failed) and SIGNOFF PASS for dryref_qpair, dryref_rptat and dryref_inpair. The spec check took 3709 s and the fault run 773 s (the DAC fault caught by tc_code). The clone had no ../shared, so its lock check was not applicable there. Wall time of each run, from the files in its folder:

| bench | runs | time a run |
|---|---|---|
| startup | 3 | 912 to 1214 s |
| tc (two supplies a corner; the slow_cold 3.6 V run stalled once at 10 ns and ran at 7 ns) | 6 | 422 to 1437 s |
| calmodel (three of 30 samples stalled once at 50 ns and ran at 20 ns) | 30 | 472 to 685 s |
| cal | 3 | 387 to 557 s |
| trim | 3 | 270 to 296 s |
| loadstep | 3 | 198 to 232 s |
| loop, psrr, block benches | 3 each | under 85 s |

calmodel's 30 samples add about 280 minutes of CPU, so CI now takes about 76 minutes on the 8-core machine.

## Calibration-state search at 27 C (commit 1caf73d)

The CI run of commit 1caf73d took 2136 s. Its spec check took 1672 s and its fault run 438 s. It ended SIGNOFF FAIL on one row, startup_code at slow_cold (code 31, doc/notes/logic.md); tc passed at every corner, and the planted DAC fault was caught by tc_code.

## 256 units a side, drawn core extracted

A check run of `.ci/run` on a clean clone of commit 55b0c4c with an empty HOME started on the 8-core machine while other simulations shared it. Its project tests passed (logic 2906 checks, co-simulation, 58 measurement cases, 53 rule-measure cases, LU.b and spacing on the three drawn blocks). In `signoff run signoff/dryref.toml`, the decks ran about eight at a time:

| bench | CPU time a run, as seen in that run |
|---|---|
| startup, 1.3 ms with the logic co-simulated | about 20 minutes |
| tc at 3.6 V (calibration-state walk, then ops at -40 and 85 C, then the closed-loop sweep) | over 27 minutes at slow_cold, stuck in the 85 C operating point; 15 to 20 minutes elsewhere |
| cal, 400 us | about 10 minutes |
| trim, 385 us at 10 ns steps | about 10 minutes |
| loop, psrr | under 2 minutes |
| loadstep | about 3 minutes |

The run ended SIGNOFF FAIL after 2443 s of spec check and 582 s of fault run. What failed: startup_code at slow_cold (code 31, doc/notes/logic.md); tc at tt and its vce at tt and slow_cold with 3.6 V, whose calibration-state operating points at -40 and 85 C printed ngspice errors before a later gmin converged (signoff voids such a run) or did not finish; and the planted DAC fault, whose patched cal run stalled in the bias block's npn13g2 during the 10 us ramp at slow_cold, which counts as no catch. The calibration-state operating points were then taken out of the tc bench, which reads the calibration state at 27 C only, and the fault now aims at tc_code, whose calibration-state walk runs with 10 ns steps. Neither change has been through a whole CI run.

With the larger arrays CI no longer stays near 30 minutes: startup alone takes about 20 minutes a corner, and the planted DAC fault reruns cal at three corners after the spec check.

## 128 units a side, schematic only

`.ci/run` on a clean clone of main (commit 3fb1c7e), with an empty HOME, on the 8-core machine took 988 s. `signoff run signoff/dryref.toml` spent 733 s in its spec check and 252 s on the planted fault, which reruns the cal bench at three corners on a patched copy. The longest bench was startup: 624 s at tt and 555 s at slow_cold and fast_hot, run side by side.
