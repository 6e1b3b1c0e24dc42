# Calibration on transistors (calmodel)

The calmodel bench (benches/calmodel.sp) calibrates one mismatch sample on transistors as the logic does, reads the first stage at fixed codes and the closed loop at three codes, and feeds the real-number model with the readings. signoff runs it once a sample at tt, through benches/retry.tcl (below). It instantiates the top with the 5 pF cap_cmim load and runs one transient from rest (uic, avdd and dvdd ramped over 2 us; over 20 us, two thirds of the samples stalled at the first step limit in an npn13G2 while avdd passed 1 to 1.8 V). The control block pauses the transient (`stop when time > T`, then `resume`) at each rising clock edge of the logic's timeline and sets the next code on five dc trim sources with `alter`; each source reaches its pin through 1 kOhm with 10 pF on the pin, and bit 4's source rides on a copy of the dvdd ramp, so that the reset code 16 comes up with dvdd.

| time | code | read |
|---|---|---|
| 0 to 40 us | 16 | d2 - d1 at 39.9 us (fixed code 16) |
| 40 to 90 us | five trials, MSB first, one a 10 us period | out against avdd/2 on each falling edge, 5 us after the trial was set, as dryref_latch takes it; the bit stays while out is high. The second trial is 8 or 24, and d2 - d1 is read at its end |
| 90 to 100 us | the end code of the half that the second trial entered, 0 or 31; code 31 only for a calibration code of 26 or more, and otherwise the fifth trial's code stays on the pins | d2 - d1 at 99.9 us where the end code was set |
| 100 us | cal falls with the calibration code set | |
| 100 to 112 us | calibration code | v(inp) - v(inn) and vref at 111.9 us, the input again 3 us earlier |
| 112 to 120 us | its neighbour toward the closed loop's null | the same |
| 120 to 128 us | 16, or the other neighbour when one of the two is 16 | the same |

| figure | meaning |
|---|---|
| cal_code | the code of the five decisions at the logic's timing |
| fixed_code_K, fixed_x_v_K | d2 - d1 at the end of a period at code 16 (K = 0), the second trial's 8 or 24 (K = 1) and the end code 0 or 31 (K = 2, printed only where it was read) |
| loop_code_K, loop_input_mv_K, loop_vref_v_K | the closed loop at its three codes, in the order read |
| null_code | the closed loop's null, the highest code whose input is negative: the calibration code or its neighbour when the input changes sign between them, otherwise the floor of a straight line through the three codes |
| code_difference | cal_code minus null_code |
| precal_error_mv | vref minus 1.220 V in the closed loop at code 16 |
| cal_dc_error_mv | vref minus 1.220 V in the closed loop at cal_code |
| walk_settle_mv | largest change of the closed-loop input over the last 3 us of a code |

The run stops with an error, and prints no figure, when the transient ends before a pause or before its end, a reading is missing (dvdd, out, avdd, d1, d2, inp, inn or vref), walk_settle_mv exceeds 0.005 mV, the closed loop was not read at code 16, or the input does not rise with the code where the line is needed. A set trim bit steers its unit into d2, which raises d2 - d1 while calibrating and v(inp) - v(inn) in the closed loop, so the comparator's trip and the closed loop's null lie on the same side of a code.

The decisions are read on out against avdd/2 rather than through the latch's own threshold. dryref_latch's input stage has its threshold near avdd/2, and at 5 us out sits within a few mV of a rail except within a small fraction of a step of the trip. `make cal-mismatch` runs the whole circuit with both latches and the logic on the first ten samples beside this bench, and compares the codes sample by sample (below).

## Model half

signoff runs the bench as `tclsh benches/calmodel.tcl`. It runs the deck through benches/retry.tcl, reads every figure that the run printed (any other line, a figure printed twice or a missing one stops it), and feeds the real-number model (model/dryref_model.sv, doc/notes/model.md):

| model input | from the sample's run |
|---|---|
| trim step | least-squares slope of v(inp) - v(inn) against the code over the three closed-loop codes; the five bit steps are 1, 2, 4, 8 and 16 of it |
| calibration-state offset | the trim at the continuous trip code, with its sign turned: -(trip - 15.5) steps |
| closed-loop offset | v(inp) - v(inn) at code 16 less half a step (the offset with the DAC balanced); the model's shift between the states is the closed-loop offset less the calibration-state offset |
| untrimmed vref | vref at code 16; benches/calmodel_tb.sv sets Q2's effective unit count by bisection so that the model gives it at the closed-loop input of code 16 |
| weight | least-squares slope of vref against v(inp) - v(inn); the testbench scales RL1 and RL2 together until the model's weight equals it |

The trip code is continuous and comes from the first stage alone. The second stage trips where d2 - d1 reaches 90.6 mV, and below the trip d2 - d1 rises 77.9 mV a code. Both are design values of the part without mismatch at tt, from `make cal-transfer` (benches/cal_transfer.sp: calibrating, codes 8 to 24 at 8 us a code, d2 - d1 read where out falls through avdd/2, and the slope over the codes up to 0.3 V below that level). On commit 0361fe1 it printed trip_x_v = 0.090561 V and gain_v = 0.07794 V; its measurement is tested in tests/measure.tcl on tests/cases/cal_transfer_known.cir. Readings between -0.8 and +0.3 V are taken as linear; outside that window the first stage's swing compresses them. The trip code is interpolated between the two readings that bracket 90.6 mV when both lie in the window, and otherwise found from the reading in the window nearest 90.6 mV with the design slope. The model's own successive approximation then finds its code from this offset, with no use of the transistors' decisions. The other parameters are the nominal design values of model/design.tcl, not block runs. The testbench runs the calibration through rtl/dryref_cal.sv at 100 kHz and prints model_code and cal_error_mv (vref minus 1.220 V at the model's code). calmodel.tcl adds step_mv, weight, trip_code, offset_cal_mv, model_units, model_load_scale, model_weight, model_code_difference (the model's code minus cal_code) and cal_model_difference_mv (cal_error_mv minus cal_dc_error_mv).

The end code 31 is read only where the calibration code is 26 or more. The window's top, 0.3 V, lies 2.7 codes above the trip at the design slope, and below code 26 code 31 lies more than five codes above the trip, so its reading lies past the window and the model does not use it; the fifth trial's code then stays on the pins for that period, which saves one code change, about 200 of a sample's 2,100 time points. The window's foot, -0.8 V, lies 11.4 codes below the trip, so code 0 lies in the window for a trip below code 11.4, and it is read in every sample of the lower half. Every trip code from 0 to 31 has at least one reading in the window: code 0 covers trips up to 11.4, code 8 trips from 5.3 to 19.4, code 16 trips from 13.3 to 27.4 and code 24 trips from 21.3. On samples 1 to 8 of CI's draw (`signoff sim signoff/dryref.toml calmodel --corner tt --samples 8`, before and after), the four samples of the upper half had read code 31 at 0.576 to 0.595 V, far past the window; after the change every code, trip code and error printed was the same, the other figures moved at most in their last printed digit (the closed-loop input by 1 nV, walk_settle_mv by 6 nV), and those four samples ran 69 to 72 s against 75 to 89 s.

When the model's code equals the transistors' code, cal_error_mv is the model's vref at the same code as cal_dc_error_mv and differs from it only by the model's error there. The two figures part where the codes part, which the row cal_model_codes holds to one code.

tests/calmodel_test.tcl runs the model half on figures printed by the bench's control block on tests/cases/calmodel_known.cir (tests/cases/calmodel_figures_*.txt): the code and error of both cases (19 and 1.0 mV, 8 and 9.8 mV) within 0.03 mV, the fitted step, weight, trip code and offsets, the trip code bracketed, from the nearest reading, beyond both ends and with the readings in another order, the same code from two fixed readings (the end code not read), and refusals of a single fixed reading, a fixed reading without its code, a falling or saturated first stage, a repeated code, a missing, garbled or repeated figure, a vref that rises with the input, no reading at code 16, a single closed-loop code and a missing file.

### Step limit and charge tolerance

The kit's npn13G2 can stall ngspice ('timestep too small') in the bias block's xq3 at one step limit and not at another, and signoff voids a run whose log holds such a stall even when a later analysis in the same deck runs through. benches/retry.tcl therefore runs the deck from the command of the bench: it replaces the deck's include of the top with signoff's header, cells and circuits/dryref.sp, sets the deck's `set max_step` line to each limit of its list in turn, and prints the figures of the first run that ends without a stall, with the limit it used as max_step_used. A limit written STEP/CHGTOL also sets chgtol in the deck's .options line for that run and prints chgtol_used. Any other ngspice error, a run with no figure, or a stall at every limit fails it. With -seed, the runner serves the operating-point benches loop and psrr (doc/notes/core.md). With -gmin as well, a failed operating point is first tried again from ngspice's own start with the deck's `set gmin_used` line at the given gmin, and only then seeded; the runner prints gmin_used. tests/retry_test.tcl checks the runner on a stand-in deck that prints a stall message at chosen limits, the rewritten .options line of each attempt, the seed on a bistable stand-in whose operating point reads one state from ngspice's own start and the other from the seed, and the second gmin on a stand-in that fails below a set gmin (run at the second gmin, the seed after it, the deck's own gmin where it converges, and refusals of -gmin without -seed, of a garbled value and of a deck without the line).

## Rows

| row | figure | limit |
|---|---|---|
| cal_dc_error (own) | cal_dc_error_mv, mean and 3 sigma of 30 samples | ±10 mV |
| cal_offset_span (own) | offset_cal_mv, mean and 3 sigma of 30 samples | ±12 mV, the trim span each side of zero |
| cal_null_codes (own) | code_difference, every sample | -1 to 1 |
| cal_error | cal_error_mv of the model, mean and 3 sigma of 30 samples | ±10 mV |
| precal_error (stretch) | precal_error_mv, mean and 3 sigma of 30 samples | printed |
| cal_model_codes (own) | model_code_difference, every sample | -1 to 1 |

## Tests

tests/measure.tcl runs the bench's control block against tests/cases/calmodel_known.cir, in which behavioural sources decode the trim pins that the control block sets. Calibrating, out is high below a set trip and d2 - d1 rises 77.9 mV a code through 90.6 mV at the trip; in the closed loop vref is 1.2234 V at code 16 and falls 0.8 mV a code, and the input rises 0.5 mV a code through zero at a set null, reached through an RC lag.

| case | expected |
|---|---|
| trip 19.5, null 11.5 | cal_code 19, null_code 11 (from the line), difference 8, precal 3.4 mV, cal_dc_error 1.0 mV, the fixed readings at 16 and 24 and none at 31, closed loop at 19, 18 and 16 |
| trip 26.5 and 25.5 | the end code 31 read at calibration code 26, and not read at 25 |
| trip 8.5, null 22.5 | cal_code 8, null_code 22, difference -14, cal_dc_error 9.8 mV |
| trip and null at 12.5; trip 13.5, null 12.5 | null_code 12 from the sign change, on either side of the calibration code |
| trip and null at 16.5 | cal_code 16, closed loop at 16, 17 and 15 |
| trip above the range, null below it, and the reverse | codes 31 and 0, and 0 and 31 |
| lag of 3 us, d2, inn, out or dvdd missing, an input that falls with the code, run cut short | refused |

## Runs

The 30 samples of the check run of commit c4286cd (`.ci/run`, doc/notes/ci.md), extracted core:

| figure | mean | sigma | mean - 3 sigma | mean + 3 sigma | range |
|---|---|---|---|---|---|
| cal_error_mv (model) | 0.33 | 2.66 | -7.66 | 8.32 | -6.19 to 4.95 |
| cal_dc_error_mv (transistors) | 0.25 | 2.64 | -7.66 | 8.15 | -6.22 to 4.97 |
| precal_error_mv | 1.83 | 8.04 | -22.30 | 25.96 | -14.78 to 27.66 |
| offset_cal_mv | -1.14 | 2.10 | -7.45 | 5.17 | -8.68 to 1.71 |
| cal_model_difference_mv | 0.08 | 0.54 | -1.53 | 1.69 | -0.36 to 2.89 |

cal_code ranged from 13 to 26, and the largest trip code was 26.47. The model's code equalled the transistors' code in 29 samples. In sample 30 it ended one code lower (trip_code 19.996, within a tenth of a code of the boundary), and there cal_model_difference_mv reaches one code's 2.89 mV. code_difference was 0 in 19 samples and 1 in 11. The fitted trim step ranged from 0.749 to 0.826 mV. The largest walk_settle_mv was 0.0025 mV. 22 samples ran at the first limit (500 ns, chgtol 1e-14), 6 at 500 ns and 4e-15 and 2 at 500 ns and 1e-15, after stalls in the ramp; the end code was read in 14 samples.

### The whole circuit beside calmodel

`make cal-mismatch` on commit 234ef66, before the input pair was degenerated, ran the cal bench (the whole circuit with both dryref_latch instances, the logic in Icarus and the 10 us ramp) on samples 1 to 10 of the draw that CI uses, and calmodel on the same ten samples (616 s on eight cores, 52 CPU-minutes). cal vref is the reference at the end of the cal run; calmodel's figures are its closed-loop reading at its own code and the model's error at the model's code.

| sample | cal code | cal vref | calmodel code | model code | cal_dc_error | cal_error (model) | vref difference |
|---|---|---|---|---|---|---|---|
| 1 | 19 | 1.22092 V | 19 | 19 | 0.918 mV | 0.837 mV | 0.002 mV |
| 2 | 16 | 1.21771 V | 16 | 16 | -2.286 mV | -2.290 mV | -0.004 mV |
| 3 | 17 | 1.22074 V | 16 | 16 | 3.602 mV | 3.600 mV | -2.862 mV |
| 4 | 3 | 1.22215 V | 3 | 3 | 2.154 mV | 1.428 mV | -0.004 mV |
| 5 | 13 | 1.21838 V | 13 | 13 | -1.618 mV | -1.768 mV | -0.002 mV |
| 6 | 10 | 1.22128 V | 10 | 10 | 1.278 mV | 1.176 mV | 0.002 mV |
| 7 | 20 | 1.22341 V | 20 | 20 | 3.408 mV | 3.311 mV | 0.002 mV |
| 8 | 16 | 1.21566 V | 16 | 16 | -4.343 mV | -4.340 mV | 0.003 mV |
| 9 | 16 | 1.22425 V | 16 | 16 | 4.246 mV | 4.250 mV | 0.004 mV |
| 10 | 13 | 1.22231 V | 13 | 13 | 2.313 mV | 2.270 mV | -0.003 mV |

The vref difference is cal vref less 1.220 V less cal_dc_error. Nine samples end on the same code in all three, and there vref agrees within 0.004 mV. Sample 3 is the exception: the whole circuit ends on 17, calmodel and the model on 16, so vref differs by one code's 2.86 mV. Its comparator is balanced at code 17 within a small fraction of a step (trip_code 16.997, and the closed loop's null lies at 16.73), so the decision at code 17 rests on what calmodel leaves out: the latch's own threshold and delay, and the logic's edge timing. The bench's earlier form, which read the comparator 9.9 us after each code, found 17 for this sample too. The model's code is the same as calmodel's in all ten.

## Calibration-state offset

The search nulls only an offset within the trim span, 15.5 steps each side of the balance. A sample whose calibration-state offset lies beyond the span ends at code 0 or 31 and keeps the rest in vref, about 3.7 times the input offset. The own row cal_offset_span holds the offset's mean and 3 sigma over 30 samples within the specification's 12 mV span.

The offset is referred to the input through the degenerated pair's gm, about 26 uS (twice the 10.3 nA unit over the 0.787 mV step), while the first stage's loads carry more current than the 2.0 uA of an input device. The table gives each source's share of the offset's sigma. The shares come from the kit's mismatch parameters (threshold 7 mV·um for sg13_hv_nmos and 4.5 mV·um for sg13_hv_pmos over the root of the area, mobility 0.5 and 0.4 %·um, and 3 nm of length on each device) and each device's gm at code 16 while calibrating at tt, read from a 40 us transient of the calibration state in a deck that was not kept. Each share is that of the difference between the two devices of a matched pair.

| source | before | share | now | share |
|---|---|---|---|---|
| input pair xm1/xm2, threshold | 60 um2 a device in eight drawn fingers | 1.28 mV | unchanged | 1.28 mV |
| mirror xm3/xm4, threshold | w=30u l=1u, 30 um2, 77.8 uS at 5.79 uA | 3.45 mV | w=60u l=2u, 120 um2, 75.4 uS at 5.67 uA | 1.67 mV |
| mirror, length and mobility | | 0.97 mV | | 0.47 mV |
| common-gate sinks xmcgs1/xmcgs2, threshold | w=4u l=4u, 16 um2, 24.8 uS at 3.94 uA | 2.34 mV | w=8u l=8u, 64 um2, 23.8 uS at 3.81 uA | 1.12 mV |
| sinks, length and mobility | | 0.31 mV | | 0.15 mV |
| root of the sum of squares | | 4.48 mV | | 2.43 mV |

The DAC's units and the degeneration resistors add under 0.05 mV each. The mirror keeps its w/l of 30, so its gm/I and its current density against xm6 stay as they were, and the sinks keep the w/l of four nbias units. The longer mirror raises the first stage's output resistance, so that while calibrating d2 - d1 rises 77.9 mV a code instead of 64.3 mV and the second stage trips at 90.6 mV instead of 77.6 mV (`make cal-transfer`); calmodel takes both as its design values.

| attempt | change | offset_cal_mv | cal_error_mv (model) | cal_dc_error_mv | outcome |
|---|---|---|---|---|---|
| before, commit 3b4e5ea | | -1.43 mean, 4.08 sigma, -13.69 to 10.82 | -7.71 to 9.10 | -7.63 to 9.00 | cal_offset_span missed; sample 11 ends at code 31 with 6.52 mV |
| 1 | mirror and sinks at four times the area, same w/l | -1.14 mean, 2.10 sigma, -7.45 to 5.17 | -7.66 to 8.32 | -7.66 to 8.15 | kept |

Both rows are `signoff sim signoff/dryref.toml calmodel --corner tt --samples 30`, CI's draw, drawn core extracted, the second on the working tree that became commit b1921a4. Ranges are mean - 3 sigma to mean + 3 sigma. The estimate of the table above predicted 4.48 and 2.43 mV of sigma. The check run of commit c4286cd printed the same figures for the kept circuit (Runs, above).

Against the check run of commit 28ffffe, the check run of commit c4286cd gave, at tt, slow_cold and fast_hot: supply current 37.5, 27.1 and 48.9 uA (37.7, 27.5 and 49.0, since the longer sinks carry 3.8 uA instead of 3.9), phase margin 103.7, 105.5 and 101.4 degrees (105.0, 106.5, 103.0), gain margin 17.5, 17.1 and 17.6 dB (17.9, 17.7, 17.9), the same unity-gain frequencies, PSRR within 0.1 dB and the trim rows within 0.01 mV. The load step settles to 0.1 mV in 0.14 to 0.32 us instead of 0.50 to 0.60 us. The output noise at 1 kHz is 1.01 uV/sqrt(Hz) instead of 1.78, and 467 uV rms from 10 Hz to 1 MHz instead of 488 (`make noise` on commit 0361fe1), likely because the mirror's flicker noise falls with its area; the noise sources were not read apart. psrr's operating point failed from ngspice's own start at tt with vref alone set, and now starts from the nodesets of tc (doc/notes/core.md). In that check run the operating points of loop and psrr at slow_cold came from the seed, and they now come from a second run at gmin 1e-12 (benches/retry.tcl -gmin, doc/notes/core.md). tc's closed-loop sweep at slow_cold stalled in gmin stepping at gmin 1e-12, so the sweep now tries 1e-14 first, and tc's list of step limits has 200n/4e-15 second (doc/notes/ci.md). tc_ppm is 35.7, 12.9 and 49.0 ppm/C against 34.0, 11.7 and 48.1. At gmin 1e-12 the stopped check run of commit 0361fe1 had printed 35.0 ppm/C at tt and 48.4 at fast_hot, so about 0.6 ppm/C of the rise comes from the smaller gmin and the rest from the circuit.

The change was run on two more draws of 30 samples at tt, on commit 0361fe1 (circuit of b1921a4). The second calmodel draw is `--seed 1` (samples 10001 to 10030). The whole-circuit draws are the cal bench (`signoff sim signoff/dryref.toml cal --corner tt --samples 30`, with `--seed 1` for the second), with both dryref_latch instances, the logic acting and the 10 us ramp; the error is vref at the end of the run less 1.220 V.

| draw | figure | mean | sigma | mean - 3 sigma | mean + 3 sigma | range |
|---|---|---|---|---|---|---|
| calmodel, CI's draw | offset_cal_mv | -1.14 | 2.10 | -7.45 | 5.17 | -8.68 to 1.71 |
| calmodel, CI's draw | cal_error_mv (model) | 0.33 | 2.66 | -7.66 | 8.32 | -6.19 to 4.95 |
| calmodel, seed 1 | offset_cal_mv | -0.15 | 2.51 | -7.67 | 7.37 | -4.98 to 4.98 |
| calmodel, seed 1 | cal_error_mv (model) | 0.49 | 2.57 | -7.20 | 8.19 | -4.38 to 4.64 |
| calmodel, seed 1 | cal_dc_error_mv | 0.35 | 2.71 | -7.77 | 8.46 | -4.44 to 4.65 |
| whole circuit, CI's draw | vref - 1.220 V | 0.25 | 2.64 | -7.66 | 8.15 | -6.22 to 4.97 |
| whole circuit, seed 1 | vref - 1.220 V | 0.24 | 2.59 | -7.54 | 8.02 | -4.44 to 4.64 |

On CI's draw the whole circuit ended on calmodel's calibration code in each of the 30 samples, and there its vref lay within 0.01 mV of calmodel's cal_dc_error_mv; the codes ranged from 13 to 26. On the second draw it did so in 29 samples, with codes from 9 to 21. Sample 10028 ended on code 16 where calmodel found 15, with a trip code of 15.97, so the decision at code 16 rests on the latch and the logic's timing, which calmodel leaves out, as for sample 3 in the section above. After calibration the error is set by what the trim does not null, namely the core's own mismatch (the npn arrays, R1 and R2), the code's quantization (a code moves vref by about 2.9 mV) and the code difference between the calibration state and the closed loop (0 or 1), so its sigma moved only from 2.80 to 2.66 mV. These shares were not simulated apart. The offset's tail, which had put sample 11 at code 31, is gone: the largest trip code over both calmodel draws is 26.5, 4.5 codes inside the end of the span at 31.

## Failures met

| what failed | cause | fix |
|---|---|---|
| A first form solved each state of both searches with its own `op` after `alter`. The closed-loop point at code 16 took 738 s at tt, and the first calibrating point failed after gmin and source stepping. | In the calibration state vref has no drive and the core carries no current, and the kit's npn13G2 at zero bias starts a Newton solve with NaN in its self-heating; the 100 qpair dummies always sit at zero bias. | Not used. |
| A second form made every state one point of a paused dc sweep, solved from the point before. Closed-loop code changes often fell back to a solve from scratch, each taking minutes, and runs did not converge reliably. | Continuation steps that do not converge within itl2. | Replaced by the transient walks, which need no operating point. |
| With 6 us a closed-loop code, 2 of 30 samples were refused with 5.4 and 6.8 uV of drift over the last 3 us. | The closed loop's slow settling tail. | 8 us a code. |
| With a 50 ns step limit, 3 of 30 samples stopped at about 9 us with 'timestep too small' in the bias block's xq3. The same samples ran with a 20 ns limit, but at 20 ns another sample stopped at 284 us, which ran at 50 ns. A smaller gmin, a pulse train of breakpoints, a changed ramp and trtol=1 each freed some samples and not all, and trtol=1 was much slower. | xq3 sits at zero bias while avdd passes 1.5 V, where the kit's model stalls (the same trap as above). | A list of step limits. Run inside one deck, the retried samples were voided by signoff because the first transient's stall was in their log; benches/retry.tcl runs each limit as its own ngspice run. |
| The 32-code walks took 472 to 796 s a sample, most of CI's CPU time (doc/notes/ci.md). | 516 us of transient, 64 code changes. | The searches are successive approximations in a paused transient: 11 codes and 198 us. |
| In the first paused form, with the trim sources stepped by `alter` straight through 1 kOhm, 5 of the first 10 samples stalled ('timestep too small' in the bias block's xq3) within 5 ns after a pause, at the first step after a code change, one of them at the second step limit too. | A bare step of the source: the pins' own capacitance gives it a time constant of picoseconds, and ngspice's first step after the pause met it whole. | 10 pF on each trim pin, a 10 ns time constant with the 1 kOhm; in the 44 sample runs since, the only stalls came in the supply ramp near 9 us (samples 5 and 20 at the first limit, the trap of the row above), and their second limit ran through. |
| With 5 us calibrating trials, sample 3 found code 16 where the walk and the logic found 17. | Next to its trip the comparator's reading after 5 us depends on the code before it. | 10 us trials, the logic's clock period (benches/cal.sp); sample 3 then finds 17. |
| Closed-loop operating points after the calibrating transient, one a code (`alterparam`, `reset`, `op`), to replace the closed loop's transient. On sample 1 at tt the first point converged and the second ended in 'Transient op failed, timestep too small'; without the reset, the first point after the transient failed the same way. Three points in a fresh ngspice run of the same sample converged, 11 to 12 s each. | A solve after a transient does not start as a fresh one does, and any failed solve voids the run. | Not used: the closed loop is read in the transient, at three codes. |
| The ramp run in one ngspice run and the rest in a second run started from its node voltages (`wrnodev`, `.ic`, `uic`), so that the rest could take longer steps. With KLU ngspice refused the `.ic` lines ('KLU mode cannot create a new element'); with the sparse solver the second run stalled in the bias block's xq3 0.2 ns after its start. | The npn13G2 internal states are not node voltages, and a start from node voltages alone is not a consistent one. | Not used. |
| With the fixed codes 16, 8 and 24, sample 4 of CI's draw (calibration code near 3) had no reading in the window, and the run stopped. | The first stage saturates a few codes above its trip, so code 8 lies beyond the window for a trip below about code 4. | The third fixed code is the end code of the half that the second trial entered, 0 or 31. |
| Over CI's 30 samples the calibration-state offset reached -13.69 mV at mean - 3 sigma, past the 12 mV trim span, and sample 11 ended at code 31 with 6.52 mV of error. | The first stage's mirror and common-gate sinks, at three and two times the pair's current, put 3.6 and 2.4 mV of sigma on the input through the degenerated gm. | Mirror and sinks at four times the area with the same w/l (above). |
