# Calibration on transistors (calmodel)

The calmodel bench (benches/calmodel.sp) measures, for one mismatch sample, how well a DC calibration of the amplifier's offset sets vref. signoff runs it once a sample at tt, through benches/retry.tcl (below). It instantiates the top with the 5 pF cap_cmim load and runs one transient from rest (uic, avdd and dvdd ramped over 20 us). From 40 us the trim pins walk through the 32 codes, 5 us a code, with cal high and the comparator output read at the end of each code. At 200 us cal falls, and from 260 us the pins walk through the 32 codes again, 8 us a code, in the closed loop, where v(inp) - v(inn) and vref are read at the end of each code. Each walk is a set of pulse trains with a fixed pulse count, and the two sets are in series.

| figure | meaning |
|---|---|
| cal_code | successive approximation on the calibration-state readings, MSB first, keeping a bit while out is above avdd/2 |
| null_code | successive approximation on the closed-loop readings, keeping a bit while v(inp) - v(inn) is negative |
| code_difference | cal_code minus null_code |
| precal_error_mv | vref minus 1.220 V in the closed loop at code 16 |
| cal_dc_error_mv | vref minus 1.220 V in the closed loop at cal_code |
| trip_changes, null_changes | number of times each set of readings changes sign along the walk (1 for a monotonic trip inside the range) |
| walk_settle_mv | largest change of the closed-loop input over the last 3 us of a code |

The run stops with an error, and prints no figure, when the transient ends early, a reading is missing or walk_settle_mv exceeds 0.005 mV. A set trim bit steers its unit into d2, which raises v(inp) - v(inn) in the closed loop, so both searches keep a bit on the same side of the trip. Without mismatch at tt the extracted core gives code 16 in both states.

The bench does not print cal_error_mv, which belongs to the real-number model (signoff/pending).

### Step limit

The kit's npn13G2 can stall ngspice ('timestep too small') in the bias block's xq3 at one step limit and not at another, and signoff voids a run whose log holds such a stall even when a later analysis in the same deck runs through. benches/retry.tcl therefore runs the deck from the command of the bench: it replaces the deck's include of the top with signoff's header, cells and circuits/dryref.sp, sets the deck's `set max_step` line to each limit of its list in turn (50, 20 and 35 ns here), and prints the figures of the first run that ends without a stall. It prints the limit it used as max_step_used. Any other ngspice error, a run with no figure, or a stall at every limit fails it. The tc bench runs the same way (10, 7 and 13 ns), and so does trim (50, 20 and 35 ns), whose 10 us ramp stalled in xq3 at slow_cold_high at 50 and 35 ns and ran through at 20 ns. With -seed, the runner serves the operating-point benches loop and psrr (doc/notes/core.md). tests/retry_test.tcl checks the runner on a stand-in deck that prints a stall message at chosen limits, and the seed on a bistable stand-in whose operating point reads one state from ngspice's own start and the other from the seed.

## Rows

| row | figure | limit |
|---|---|---|
| cal_dc_error (own) | cal_dc_error_mv, mean and 3 sigma of 30 samples | ±10 mV |
| cal_null_codes (own) | code_difference, every sample | -1 to 1 |
| precal_error (stretch) | precal_error_mv, mean and 3 sigma of 30 samples | printed |

## Tests

tests/measure.tcl runs the bench's control block against tests/cases/calmodel_known.cir, in which behavioural sources decode the trim pins. Calibrating, out is high below a set trip; in the closed loop vref is 1.2234 V at code 16 and falls 0.8 mV a code, and the input rises 0.5 mV a code through zero at a set point, reached through an RC lag.

| case | expected |
|---|---|
| trip 19.5, null 11.5 | cal_code 19, null_code 11, difference 8, precal 3.4 mV, cal_dc_error 1.0 mV |
| trip 8.5, null 22.5 | cal_code 8, null_code 22, difference -14, cal_dc_error 9.8 mV |
| trip above the range, null below it | cal_code 31, null_code 0, cal_dc_error -8.6 mV, no sign changes |
| lag of 3 us, inn or out missing, run cut short | refused |

## Runs

`signoff sim signoff/dryref.toml calmodel --corner tt --samples 30` on the extracted core (the deck then ran its limits inside one ngspice run, and signoff voided the three samples that stalled once; their figures below come from the complete second transient of the same run, which benches/retry.tcl now gives alone):

| figure | mean | sigma | mean - 3 sigma | mean + 3 sigma | range |
|---|---|---|---|---|---|
| cal_dc_error_mv | 0.18 | 2.44 | -7.14 | 7.51 | -4.63 to 4.82 |
| precal_error_mv | 3.47 | 15.30 | -42.44 | 49.38 | -37.18 to 37.65 |

cal_code ranged from 3 to 28. code_difference was 0 in 21 samples and 1 in 9, never negative, so the calibration-state code sits at most one code above the closed-loop null (L5); the shift of the first stage's balance between the two states is below one code, and no load was added. Every walk changed sign once, and the largest walk_settle_mv was 0.00024 mV. Samples 1 to 3 found codes 19, 16 and 17, the codes that the cal bench's logic found in the same samples (doc/notes/core.md). Without mismatch the bench gives code 16 in both states and 0.593 mV (benches/retry.tcl, first limit). The check run of commit a915e02 (doc/notes/ci.md) ran the 30 samples through benches/retry.tcl and gave the same figures, three samples at the second limit.

## Failures met

| what failed | cause | fix |
|---|---|---|
| A first form solved each state of both searches with its own `op` after `alter`. The closed-loop point at code 16 took 738 s at tt, and the first calibrating point failed after gmin and source stepping. | In the calibration state vref has no drive and the core carries no current, and the kit's npn13G2 at zero bias starts a Newton solve with NaN in its self-heating; the 100 qpair dummies always sit at zero bias. | Not used. |
| A second form made every state one point of a paused dc sweep, solved from the point before. Closed-loop code changes often fell back to a solve from scratch, each taking minutes, and runs did not converge reliably. | Continuation steps that do not converge within itl2. | Replaced by the transient walks, which need no operating point. |
| With 6 us a closed-loop code, 2 of 30 samples were refused with 5.4 and 6.8 uV of drift over the last 3 us. | The closed loop's slow settling tail. | 8 us a code. |
| With a 50 ns step limit, 3 of 30 samples stopped at about 9 us with 'timestep too small' in the bias block's xq3. The same samples ran with a 20 ns limit, but at 20 ns another sample stopped at 284 us, which ran at 50 ns. A smaller gmin, a pulse train of breakpoints, a changed ramp and trtol=1 each freed some samples and not all, and trtol=1 was much slower. | xq3 sits at zero bias while avdd passes 1.5 V, where the kit's model stalls (the same trap as above). | A list of step limits. Run inside one deck, the retried samples were voided by signoff because the first transient's stall was in their log; benches/retry.tcl runs each limit as its own ngspice run. |
