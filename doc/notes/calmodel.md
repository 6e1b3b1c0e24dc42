# Calibration on transistors (calmodel)

The calmodel bench (benches/calmodel.sp) measures, for one mismatch sample, how well a DC calibration of the amplifier's offset sets vref. signoff runs it once a sample at tt, through benches/retry.tcl (below). It instantiates the top with the 5 pF cap_cmim load and runs one transient from rest (uic, avdd and dvdd ramped over 20 us). Both searches are successive approximations, MSB first, as the logic makes them: the control block pauses the transient (`stop when time > T`, then `resume`) at the end of each trial code, reads the circuit, and sets the next trial code on five dc trim sources with `alter`; each source reaches its pin through 1 kOhm with 10 pF on the pin. From 40 us, cal high, five trials of 10 us each (the logic's clock period) read the comparator output 0.1 us before their end. At 90 us cal falls and code 16 is held to 158 us, where the first closed-loop trial is read; four more trials of 8 us each follow, and then 8 us at the calibration-state code. In the closed loop v(inp) - v(inn) and vref are read 0.1 us before the end of each code, and v(inp) - v(inn) again 3 us earlier. The transient is 198.1 us long.

| figure | meaning |
|---|---|
| cal_code | successive approximation in the calibration state, keeping a bit while out is above avdd/2 |
| null_code | successive approximation in the closed loop, keeping a bit while v(inp) - v(inn) is negative |
| code_difference | cal_code minus null_code |
| precal_error_mv | vref minus 1.220 V in the closed loop at code 16 (the first closed-loop trial) |
| cal_dc_error_mv | vref minus 1.220 V in the closed loop at cal_code (the last code) |
| walk_settle_mv | largest change of the closed-loop input over the last 3 us of a code |

The run stops with an error, and prints no figure, when the transient ends before a pause or before its end, a reading is missing (dvdd, out, avdd, inp, inn or vref) or walk_settle_mv exceeds 0.005 mV. A set trim bit steers its unit into d2, which raises v(inp) - v(inn) in the closed loop, so both searches keep a bit on the same side of the trip. Without mismatch at tt the extracted core gives code 16 in both states.

The closed-loop readings of the six codes are printed too (loop_code_K, loop_input_mv_K and loop_vref_v_K, K = 0 to 5 in the order of the run), for the model half below.

## Model half

signoff runs the bench as `tclsh benches/calmodel.tcl`. It runs the deck through benches/retry.tcl, reads every figure that the run printed (any other line, a figure printed twice or a missing one stops it), and feeds the real-number model (model/dryref_model.sv, doc/notes/model.md) with the sample's own closed-loop figures:

| model input | from the sample's run |
|---|---|
| trim step | least-squares slope of v(inp) - v(inn) against the code over the six closed-loop codes; the five bit steps are 1, 2, 4, 8 and 16 of it |
| offset, closed loop | v(inp) - v(inn) at code 16 less half a step (the offset with the DAC balanced) |
| calibration-to-loop difference | code_difference steps, so that the calibration-state offset is the closed-loop offset less code_difference steps |
| untrimmed vref | vref at code 16; benches/calmodel_tb.sv sets Q2's effective unit count by bisection so that the model gives it at the closed-loop input of code 16 |
| weight | least-squares slope of vref against v(inp) - v(inn); the testbench scales RL1 and RL2 together until the model's weight equals it |

The other parameters are the nominal design values of model/design.tcl (the kit's npn13G2 card at Nx = 1, the unit counts of circuits/ at their unit values, the kit's rppd coefficients), not block runs. The two fits carry the sample's array and resistor mismatch and the core's sensitivity. The calibration-state offset is known to one code only, because the comparator gives one bit a trial. The testbench then runs the calibration through rtl/dryref_cal.sv at 100 kHz and prints model_code and cal_error_mv (vref minus 1.220 V at the model's code). calmodel.tcl adds step_mv, weight, model_units, model_load_scale, model_weight and cal_model_difference_mv (cal_error_mv minus the transistors' cal_dc_error_mv).

tests/calmodel_test.tcl runs the model half on figures printed by the bench's control block on tests/cases/calmodel_known.cir (tests/cases/calmodel_figures_*.txt): the code and error of both cases (19 and 1.0 mV, 8 and 9.8 mV) within 0.03 mV, the fitted step, weight and offsets, and refusals of a missing, garbled or repeated figure, of a vref that rises with the input, of a first code other than 16 and of a missing file.

### Step limit

The kit's npn13G2 can stall ngspice ('timestep too small') in the bias block's xq3 at one step limit and not at another, and signoff voids a run whose log holds such a stall even when a later analysis in the same deck runs through. benches/retry.tcl therefore runs the deck from the command of the bench: it replaces the deck's include of the top with signoff's header, cells and circuits/dryref.sp, sets the deck's `set max_step` line to each limit of its list in turn (50, 20 and 35 ns here), and prints the figures of the first run that ends without a stall. It prints the limit it used as max_step_used. Any other ngspice error, a run with no figure, or a stall at every limit fails it. The tc bench runs the same way (10, 7 and 13 ns), and so does trim (50, 20 and 35 ns), whose 10 us ramp stalled in xq3 at slow_cold_high at 50 and 35 ns and ran through at 20 ns. With -seed, the runner serves the operating-point benches loop and psrr (doc/notes/core.md). tests/retry_test.tcl checks the runner on a stand-in deck that prints a stall message at chosen limits, and the seed on a bistable stand-in whose operating point reads one state from ngspice's own start and the other from the seed.

## Model half, 30 samples

`signoff sim signoff/dryref.toml calmodel --corner tt --samples 30 -j 7` with the model half (16.6 minutes for the 30 samples, seven side by side):

| figure | mean | sigma | mean - 3 sigma | mean + 3 sigma | range |
|---|---|---|---|---|---|
| cal_error_mv (model) | 0.14 | 2.54 | -7.48 | 7.76 | -4.83 to 4.80 |
| cal_dc_error_mv (transistors) | 0.28 | 2.54 | -7.35 | 7.91 | -4.63 to 4.82 |

The model's search ended on the transistors' calibration-state code in every sample. cal_model_difference_mv ranged from -0.82 to 0.47 mV (mean -0.14 mV). The fitted trim step ranged from 0.740 to 0.858 mV, the weight from -3.68 to -3.81, and the load scale from 0.979 to 1.016 of the design value. The transistor figures of every sample equal those of the run above.

## Rows

| row | figure | limit |
|---|---|---|
| cal_dc_error (own) | cal_dc_error_mv, mean and 3 sigma of 30 samples | ±10 mV |
| cal_null_codes (own) | code_difference, every sample | -1 to 1 |
| cal_error | cal_error_mv of the model, mean and 3 sigma of 30 samples | ±10 mV |
| precal_error (stretch) | precal_error_mv, mean and 3 sigma of 30 samples | printed |

## Tests

tests/measure.tcl runs the bench's control block against tests/cases/calmodel_known.cir, in which behavioural sources decode the trim pins that the control block sets. Calibrating, out is high below a set trip; in the closed loop vref is 1.2234 V at code 16 and falls 0.8 mV a code, and the input rises 0.5 mV a code through zero at a set point, reached through an RC lag.

| case | expected |
|---|---|
| trip 19.5, null 11.5 | cal_code 19, null_code 11, difference 8, precal 3.4 mV, cal_dc_error 1.0 mV |
| trip 8.5, null 22.5 | cal_code 8, null_code 22, difference -14, cal_dc_error 9.8 mV |
| trip above the range, null below it | cal_code 31, null_code 0, cal_dc_error -8.6 mV |
| lag of 3 us, inn, out or dvdd missing, run cut short before a pause | refused |

## Runs

`signoff sim signoff/dryref.toml calmodel --corner tt --samples 30` on the extracted core, with the successive approximations of the bench as it stands (12.6 minutes for the 30 samples, eight side by side; 166 to 289 s a sample):

| figure | mean | sigma | mean - 3 sigma | mean + 3 sigma | range |
|---|---|---|---|---|---|
| cal_dc_error_mv | 0.28 | 2.54 | -7.35 | 7.91 | -4.63 to 4.82 |
| precal_error_mv | 3.47 | 15.30 | -42.44 | 49.38 | -37.18 to 37.65 |

cal_code ranged from 3 to 28. code_difference was 0 in 22 samples and 1 in 8, never negative, so the calibration-state code sits at most one code above the closed-loop null (L5). The largest walk_settle_mv was 0.00053 mV. Samples 1 to 3 found codes 19, 16 and 17, the codes that the cal bench's logic found in the same samples (doc/notes/core.md).

Before the successive approximations, the bench walked the 32 codes in each state (5 us a code calibrating, 8 us in the closed loop, 516 us of transient) and took the successive approximation on the readings. On the same 30 samples that form gave 0.18 mV mean, 2.44 mV sigma and -7.14 to 7.51 mV at 3 sigma, the same range (-4.63 to 4.82 mV), code_difference 0 in 21 samples and 1 in 9, every walk changing sign once; it took 472 to 796 s a sample. The 3-sigma figures moved by up to 0.4 mV, so the two forms found different codes in some samples; the walk's figures of each sample were not kept, so which samples was not read. One cause was seen: with 5 us trials, sample 3 read the comparator low at code 17 when it came from code 18 and found 16, where the walk, coming from code 16, found 17; with 10 us trials it finds 17, as the logic does.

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
