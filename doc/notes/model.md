# Real-number model and logic bench

## Model

model/dryref_model.sv computes vref from the Brokaw equations of the core and runs the calibration through rtl/dryref_cal.sv, which it instantiates unchanged. It is written for Icarus Verilog (`iverilog -g2012`).

A unit npn13G2 at emitter current I and temperature T follows the VBIC law of the kit's card, where Vt = kT/q and T0 is the card's reference temperature:

    VBE   = NF(T) * Vt * ln(I / IS(T))
    IS(T) = IS * ((T/T0)^XTI * exp(EG / Vt * (T/T0 - 1)))^(1/NF)
    NF(T) = NF * (1 + TNF * (T - T0))

Every resistor follows R(T) = R * (1 + TC1 * dT + TC2 * dT^2) with dT = T - T0.

Q1 (n1 units) carries the collector current I1 and Q2 (n2 units) carries I2. Each array's emitter carries its collector current times 1 + 1/beta(T), with

    beta(T) = beta * (T/T0)^XTB

and beta1 or beta2 in place of beta. The loop holds the amplifier input at v(inp) - v(inn) = I2 * RL2 - I1 * RL1 = Vin, and the difference of the two VBE drives Q2's emitter current E2 through R1:

    E1      = I1 * (1 + 1/beta1(T)),  E2 = I2 * (1 + 1/beta2(T))
    E2 * R1 = NF(T) * Vt * ln((E1 / n1) / (E2 / n2))
    I1      = (I2 * RL2 - Vin) / RL1
    VBG     = VBE(E1 / n1) + (E1 + E2) * R2
    VREF    = VBG * (1 + Ra / Rb) + (E1 - I1 + E2 - I2) * Ra

The last term is the base current, which vbg draws through Ra. With Vin = 0 the collector ratio is RL2/RL1 and I2 follows in closed form. Otherwise the ratio moves by about Vin / (I1 * RL1), and I2 is found by fixed-point iteration from the closed-form value. The run stops with an error when the iteration has not settled to 1e-12 of I2 within 60 steps or when I1 would not be positive.

The amplifier's input in the closed loop is

    Vin = vos_v + vos_shift_v + t(code)

where t(code) is the trim's contribution at that code. A set trim bit raises v(inp) - v(inn), as in the transistor circuit. With bit steps w0 to w4, t(code) is the sum of +w/2 for every set bit and -w/2 for every clear bit, because each bit steers its current to one side of the load or the other. A table gives t(code) for each code directly, so that a measured, uneven DAC can be used.

While cal is high the inputs are shorted and the amplifier is a comparator. Its output is high when vos_v + t(trim) is negative, and it is latched on the falling clock edge, as the analog latch does. The logic keeps a bit while cmp is high, so the search ends at the highest code whose closed-loop input would be negative, and the residue lies between one step below zero and zero. vref is 0 V while cal is high, because the amplifier is off vref and the divider discharges it. After done, vref is the closed-loop value at the code found.

| port | direction | meaning |
|---|---|---|
| clk, rst_n, ready | input | to dryref_cal |
| cal, done | output | from dryref_cal |
| trim[4:0] | output | from dryref_cal, the code found once done is high |
| vref | output, real | V, 0 while calibrating, NaN while cal or the code is unknown |
| vref_error | output, real | vref - 1.220 V |

The function `reference(input_v, celsius)` gives vref for any closed-loop input and temperature, and a bench can call it through the instance.

The model leaves out the Early effect, noise and every settling time (vref takes its new value at once). The amplifier's finite gain is not a parameter of its own, so a bench must include the closed-loop input that it leaves in vos_shift_v. The trim contribution does not change with temperature.

## Parameters

Every parameter is read as a plusarg (`+name=value`) at time zero, in the units below. None has a default. A missing or non-numeric value stops the run with `$fatal`, and so does a trim table that does not hold exactly 32 numbers. Where a plusarg is given twice, the first one counts. A bench may change vos_v, vos_shift_v and temp_c through the instance during the run, and vref follows.

| parameter | unit | meaning | must come from |
|---|---|---|---|
| is_a | A | saturation current of one unit (Nx = 1) at tnom_c | the kit's npn13G2 card at the corner (is times the corner's vbic_is) |
| nf | | forward emission coefficient at tnom_c | the kit's card |
| tnf_per_k | 1/K | temperature coefficient of nf | the kit's card (tnf) |
| xti | | temperature exponent of the saturation current | the kit's card (xis) |
| eg_ev | eV | activation energy | the kit's card (ea) |
| tnom_c | C | reference temperature of is_a, nf and the resistor values | the kit's card (tnom) |
| temp_c | C | temperature of the run | the corner |
| n1, n2 | | units in the Q1 and Q2 arrays, or for a mismatch sample each array's saturation current over is_a (not an integer then) | circuits/dryref_qpair.sp, or a block run of the sample |
| beta1, beta2 | | collector current over base current of Q1 and Q2 at tnom_c | a block run of dryref_qpair at the corner |
| xtb | | temperature exponent of beta1 and beta2 | the same block run |
| r1_ohm, r2_ohm | ohm | R1 and R2 at tnom_c | the corner and mismatch sample, from a block run |
| rl1_ohm, rl2_ohm | ohm | RL1 and RL2 at tnom_c | the corner and mismatch sample, from a block run |
| ra_ohm, rb_ohm | ohm | divider at tnom_c | the corner and mismatch sample, from a block run |
| tc1_per_k, tc2_per_k2 | 1/K, 1/K^2 | temperature coefficients of every resistor | the kit's rppd card (tc1, tc2) |
| vos_v | V | amplifier offset in the calibration state, as the closed-loop input it implies with the DAC balanced | calmodel: the trim at the trip code that the first stage's output at fixed codes gives, with its sign turned (doc/notes/calmodel.md) |
| vos_shift_v | V | closed-loop offset minus calibration-state offset | calmodel: the closed-loop input at code 16 less half a step, less vos_v |
| trim_table | file | t(code) in V, one number a line in code order, '#' lines and blank lines skipped | the trim bench's trip points at the corner |
| trim_bit0_v to trim_bit4_v | V | change of t when bit 0 to 4 is set, in place of trim_table | the design's steps or per-bit measurements |

Exactly one of trim_table and the five bit steps must be given.

The modeltc bench below compares the model with the transistors over temperature, with every parameter but the offsets fitted to block runs of the same corner.

## Logic bench

benches/logic_tb.sv is a self-checking Icarus testbench around the model. benches/logic.tcl compiles it with `iverilog -g2012 -Wall` together with the model and rtl/dryref_cal.sv, runs vvp, and prints two lines:

    failures = N
    unknown_outputs = N

It writes into $SIGNOFF_DIR, or build/logic when that is not set. It exits non-zero when the compile or vvp fails, when the log holds a vvp run-time error, or when either line is missing or repeated, and prints no figure then. Arguments beginning with + are passed to vvp ahead of its own parameters, so they take precedence, and `-drop NAME` leaves a parameter out.

The runner's parameters are the design values of model/design.tcl, which calmodel's model half uses too, with the run's own temperature, offsets and bit steps added. They are not measurements: the kit's npn13G2 card at Nx = 1, a round current gain of 500 for each array with an exponent of -2, 256 units a side, the unit counts of circuits/ at 2.5 kohm (R1 24 units, R2 16), 20 kohm (RL1 1, RL2 10) and 4.3 kohm (Ra 14, Rb 75), the kit's rppd coefficients, zero offsets, and bit steps of 0.772 mV times 1, 2, 4, 8 and 16 at 27 C.

| check | what is checked |
|---|---|
| reset | After every assertion and every release of rst_n, cal, done, each trim bit, vref and vref_error must be known (no X, Z or NaN), and each unknown adds one to unknown_outputs. The reset values are cal = 1, done = 0, trim = 16 and vref = 0. |
| every code | For each code from 0 to 31, vos_v is set halfway between that code and the next (half a step past code 31). trim must wait at 16 for the first four edges with ready high, and the five decisions follow, done rising with the last. The code found must equal the target, and vref must lie between its value at a closed-loop input of vos_shift_v (the null, since the shift is zero) and one step above that. vref_error must equal vref - 1.220 V, and the outputs must hold for three edges after done while ready toggles. |
| trim table | t(code) must rise with every code, because the offsets are aimed on that assumption. |
| reset while deciding | rst_n asserted a quarter period after the third decision must clear the search at once. After release the search waits four edges at 16 and finds code 26. |
| ready drop | ready falling after two decisions must return trim to 16 on the next edge and hold it there. When ready returns the search starts again and finds code 9. |
| stopped clock | The clock is held low after the second decision (code 5) and high after the third (code 22) for 12 periods. No output may change while it stands, and the search must end on the same edge count once it runs again. |

A check that fails prints a FAIL line and adds one to failures. An edge limit of 2000 rising edges ends the run with a failure. The bench also prints vref at -5, 0 and +5 mV of closed-loop input at -40, 27 and 85 C for the tests below.

The bench's own counting is shown by two plusargs. `+expect_shift=N` adds N to every expected code, so each of the 36 searches fails its code check. `+force_unknown=NAME` forces an unknown on cal, done, trim, vref or vref_error at the first count in reset.

## Tests

`tclsh tests/logic_test.tcl` runs the runner in build/logic/test, one folder a case.

| case | expected |
|---|---|
| nominal parameters | failures 0, unknown_outputs 0 |
| +expect_shift=1, +expect_shift=-1 | failures 36 |
| force trim, done, vref, vref_error unknown | unknown_outputs 5, 1, 1, 1 |
| force on an output that does not exist | refused |
| tests/cases/logic_trim_table.txt (steps of 0.80 mV at both ends and 0.76 mV between) | failures 0, code 0 at -11.94 mV and code 31 at 11.94 mV |
| trim table short by one value, one value long, with a garbled value, missing, or given beside a bit step | refused |
| r1_ohm, vos_shift_v, trim_bit3_v or beta2 left out, r1_ohm = 60e3x, nf = abc, xtb = -2,5, temp_c empty | refused |
| copies of the bench that do not print unknown_outputs, print a vvp error line, or do not compile | refused |
| unequal arrays (200 and 300 units) and gains (300 and 150, xtb -1.5), a load ratio of 8, tnom 25 C and a run at 40 C, a shift of 0.3 mV, uneven bit steps | failures 0, trim ends at -11.95 and 11.95 mV, and the nine probe values within 10 nV of a bisection written in the test |

Refused means a non-zero exit and no figure. Six copies of the model with a slip each were run against the test: arrays swapped in the ratio, the 1/NF exponent of IS(T) dropped, the sign of the input in the loop turned, the comparator's polarity turned, I2 left out of R2, and bit steps counted from zero. Each failed at least one case.

## Planted fault

tests/faults/sar_last_bit_untested.patch makes dryref_cal end the search on trial bit 1 instead of bit 0. Bit 0 is then left set as a trial bit and never tested, and done rises one edge early.

## Runs

| command | printed |
|---|---|
| `tclsh benches/logic.tcl` | failures = 0, unknown_outputs = 0 |
| `tclsh tests/logic_test.tcl` | logic: 41 passed, 0 failed |
| `tclsh benches/logic.tcl` in a copy of the project with the fault patch applied (`patch -p1`) | failures = 72, unknown_outputs = 0 |
| `signoff sim` of the logic bench, on a copy of signoff/dryref.toml with the logic bench and fault entries | logic_failures 0 and logic_reset 0, met |
| `signoff run --only faults -j 1` on a copy of that configuration with only this fault | The patched copy failed logic_failures with 72. The clean run beside it, which covers every row of the configuration, was stopped after 15 minutes, so the faults check did not finish. |

The 72 failures of the patched copy are the early done in all 36 searches, and the wrong code and a vref below the null in the 18 searches whose answer is even. With the nominal parameters and the base currents of the modeltc change below, the probes give vref = 1.2136 V at the null at 27 C, 1.2173 V at -40 C and 1.2087 V at 85 C, and a weight of 3.75 V/V from the closed-loop input to vref at 27 C, so one trim step of 0.772 mV is 2.89 mV at vref. The fault-patched run gave failures = 72 and unknown_outputs = 0 again after that change. These come from the model with nominal values and are not figures of the circuit.

## Comparison with the transistors

benches/modeltc.tcl is a command bench that compares the model's vref with the whole circuit's over -40 to 85 C at one corner, and prints

    model_error_mv = X

the largest |vref(model) - vref(transistors)| in mV, which the specification's model agreement row holds to 2 mV at tt. It also prints code_used, gmin_used and model_error_temp_c, the temperature of the largest difference.

The transistor side is benches/modeltc.sp, built like the tc bench from signoff's header and netlist and circuits/dryref.sp, so the drawn core is simulated extracted. The trim is held at code 16, the calibration-state code that the tc bench finds at tt without mismatch, and the deck does not search it. The runner reads the code from the deck's `.param code` line and prints it. The closed loop is swept from 85 C down to -40 C in 5 C steps with the tc bench's list of gmin values, and the sweep counts only when all 26 points have vref between 1.1 and 1.35 V. The sweep writes vref and the amplifier's closed-loop input v(xdut.xbody.inp) - v(xdut.xbody.inn) at each temperature.

The model's parameters then come from three block decks, run at the gmin of that sweep and over the same 26 temperatures. No value from an earlier run is typed in, and no constant is read from the kit's model files.

| parameter | block run | fit |
|---|---|---|
| nf, tnf_per_k | benches/modeltc_qpair.sp: dryref_qpair with vbg at 1.03 V and both collectors at 1.3 V, emitter currents forced at 0.6, 1 and 1.6 times 10 and 1 uA | slope of VBE against ln(IE) at each temperature, both arrays, fitted as a straight line in T |
| is_a, n2, xti, eg_ev | the same run at 10 and 1 uA | NF * ln(IS(T)) at each temperature, linear in ln(T/T0) and (T/T0 - 1)/Vt, with a constant for each array |
| n1 | circuits/dryref_qpair.sp | the number of Q1 units (256), so that is_a is one unit's |
| beta1, beta2, xtb | the same run at 10 and 1 uA | ln(IC / (IE - IC)) linear in ln(T/T0), one exponent for both arrays |
| r1_ohm, r2_ohm, tc1_per_k, tc2_per_k2 | benches/modeltc_rptat.sp: dryref_rptat with 1 uA into e2 and 10 uA more into e1 | least-squares quadratic in T - 27 C; the coefficients are R1's |
| rl1_ohm, rl2_ohm, ra_ohm, rb_ohm | benches/modeltc_load.sp: dryref_load with 10 and 1 uA drawn from inp and inn, vref held at 1.22 V, cascodes and replica sinks off | the same quadratic, at 27 C |
| vos_v | the closed-loop sweep | the closed-loop input at each temperature |
| vos_shift_v, trim_bit0_v to trim_bit4_v | | 0 |

The collector current IC is the current of the collector's source, so it holds the collector junctions' leakage and gmin, as the loads do in the circuit. Every resistor in the model shares R1's temperature coefficients. The loads and the divider are 7 to 14 ppm/K above R1 (the contacts are a larger share of the short rptat units), which changes only their ratios to R1, and vref depends on RL2/RL1 and Ra/Rb alone except for the small base-current term.

The closed-loop input of the transistor sweep is the model's vos at each temperature. It already holds the trim's share at code 16, so the bit steps are given as zero and the code that the model's own search ends on does not matter. benches/modeltc_tb.sv runs that search with the model's logic, then sets vos_v and temp_c through the instance for each temperature and prints vref.

The runner exits non-zero and prints no figure when ngspice fails or prints an error, when a table lacks a row, a column or a temperature or holds something other than a number, when a fit has too few points or a singular system, or when the model's log lacks a line, holds one out of order or reports an error. Note that an ngspice error from a gmin value that failed before a later one converged also fails the run, as in the tc bench. Its files in $SIGNOFF_DIR are the decks and logs, the tables of each deck, modeltc_params.txt with every value given to the model, and modeltc_table.txt with both vrefs at each temperature.

### Model changes

| attempt | model and parameters | largest difference, tt | at -40 C | at 27 C (25 C point) |
|---|---|---|---|---|
| 1 | the model as first written, the npn13G2 card's values (is_a 1.2025e-17 A, nf 1.018, tnf 1.5e-4/K, xti 2.3, eg 1.056 eV, 256 units a side), every other value from the block runs | 9.51 mV at 85 C | 5.31 mV | 7.25 mV |
| 2 | the same equations, npn13G2 law fitted to the dryref_qpair run | 1.90 mV at 85 C | 0.47 mV | 0.97 mV |
| 3 | base currents added (beta1, beta2, xtb), fitted to the same run | 0.29 mV at 85 C | 0.01 mV | 0.02 mV |

Attempts 1 and 2 were run through the same bench with the parameters overridden on the command line (for attempt 2, +beta1=1e30 +beta2=1e30, which gives the first equations), on a copy of the tc bench's header and netlist at tt. Every model was below the transistors.

The card's values describe the ideal transport current of one unit. In the block run, the slope of VBE against ln(IE) gives an NF of 1.0236 and the fit an activation energy of 1.062 eV, and the card's law put vbg 4.0 to 6.3 mV low in the closed loop. With the law fitted at the design currents, a dev calculation with the same equations reproduced the block's VBE within 6 uV at all three currents, and the closed loop's difference of the two VBE within 7 uV at every temperature, which matters because vref moves by about 8.7 times any error in that difference. The model now takes VBE from the emitter current, which the block run forces.

What attempt 2 left out was the base current, about 20 nA at 27 C for both arrays together. It leaves vbg through Ra and lifts vref by the base current times Ra (1.2 mV at 27 C). It also makes each emitter current 1 + 1/beta times its collector current, while the loads set the collector ratio. Q1's gain falls from 975 at -40 C to 428 at 85 C in the block run, so the error grew toward the hot end. The model now carries beta1 and beta2 at tnom_c and one exponent xtb, the usual SPICE form.

The remaining difference is -0.29 mV at 85 C, -0.17 mV at 80 C and within 0.1 mV from 75 C down. A dev calculation with the block's measured gain at each temperature in place of the power law gave 0.05 mV at worst, so the rest comes from the gain's power law at the hot end, where Q2's apparent gain departs from it. The fitted values at tt were is_a = 1.2192e-17 A, nf = 1.02356, tnf_per_k = 1.677e-4, xti = 2.288, eg_ev = 1.0620, n2 = 255.96, beta1 = 571.7, beta2 = 485.5, xtb = -1.836, R1 = 59.77 kohm, R2 = 39.84 kohm, RL1 = 19.94 kohm, RL2 = 199.36 kohm, Ra = 60.19 kohm and Rb = 322.46 kohm at 27 C, with tc1 = 154.3e-6/K and tc2 = 0.394e-6/K.

### Result at tt

From `signoff sim` of the bench at tt (extracted core, gmin 1e-12, code 16):

| temperature | vref, transistors | vref, model | model - transistors |
|---|---|---|---|
| 85 C | 1.217372 V | 1.217082 V | -0.290 mV |
| 80 C | 1.217605 V | 1.217436 V | -0.169 mV |
| 75 C | 1.217879 V | 1.217781 V | -0.098 mV |
| 70 C | 1.218175 V | 1.218116 V | -0.058 mV |
| 65 C | 1.218478 V | 1.218441 V | -0.037 mV |
| 60 C | 1.218782 V | 1.218756 V | -0.026 mV |
| 55 C | 1.219082 V | 1.219061 V | -0.022 mV |
| 50 C | 1.219375 V | 1.219355 V | -0.020 mV |
| 45 C | 1.219659 V | 1.219639 V | -0.020 mV |
| 40 C | 1.219932 V | 1.219911 V | -0.021 mV |
| 35 C | 1.220195 V | 1.220174 V | -0.022 mV |
| 30 C | 1.220447 V | 1.220424 V | -0.023 mV |
| 25 C | 1.220687 V | 1.220664 V | -0.023 mV |
| 20 C | 1.220916 V | 1.220893 V | -0.023 mV |
| 15 C | 1.221132 V | 1.221109 V | -0.023 mV |
| 10 C | 1.221337 V | 1.221314 V | -0.023 mV |
| 5 C | 1.221529 V | 1.221507 V | -0.022 mV |
| 0 C | 1.221709 V | 1.221688 V | -0.021 mV |
| -5 C | 1.221876 V | 1.221857 V | -0.019 mV |
| -10 C | 1.222031 V | 1.222013 V | -0.017 mV |
| -15 C | 1.222173 V | 1.222157 V | -0.016 mV |
| -20 C | 1.222301 V | 1.222288 V | -0.014 mV |
| -25 C | 1.222417 V | 1.222405 V | -0.012 mV |
| -30 C | 1.222519 V | 1.222509 V | -0.010 mV |
| -35 C | 1.222607 V | 1.222600 V | -0.008 mV |
| -40 C | 1.222682 V | 1.222676 V | -0.006 mV |

The closed-loop input ran from -0.354 mV at 85 C to -0.154 mV at -40 C. The bench has been run at tt only, which is the corner of its row.

### Tests

`tclsh tests/modeltc_test.tcl` sources the runner and checks its procedures. It writes into build/modeltc/test.

| case | expected |
|---|---|
| a parabola through eight points, a singular system, fewer points than unknowns | exact coefficients, then refused twice |
| a 60 kohm resistor with tc1 170e-6/K and tc2 0.4e-6/K at the 26 temperatures | the three values within 1e-6 |
| rows of a known npn13G2 law with 256 and 300 units and gains of 400 and 250 (xtb -1.8), at three currents | every fitted parameter within 1e-6 |
| the same rows with the two arrays' VBE columns swapped | n2 far from 300 |
| a collector current above the emitter's, one current only, no rows at the design currents | refused |
| a table short by a row, with two temperatures swapped, with a garbled number, with NaN (tests/cases/modeltc_loop_nan.txt), read with the wrong column count, missing | refused |
| the testbench's 26 lines; one missing, one extra, two swapped, a short log and a garbled one (tests/cases/modeltc_model_short.log, modeltc_model_garbled.log) | read, then refused |
| worst difference at the first and at the last temperature, and the larger one negative in both orders | 1.5 or 1.8 mV at the right temperature |
| unit count of circuits/dryref_qpair.sp, and of a file without units | 256 a side, then refused |
| the runner without SIGNOFF_HEADER, with a missing netlist, with an unknown argument | non-zero exit and no figure |

Seven copies of the runner with a slip each were run against the test: the absolute value dropped from the worst difference, the arrays' VBE swapped in the IS fit, tc1 left unnormalised, the gain taken as IE / (IE - IC), the temperature check of the tables removed, is_a halved, and the worst kept at the first value. Each failed at least one case. Three copies of the model with a slip each (the base-current term dropped, VBE taken from the collector current, Q1's gain used for Q2) each failed nine cases of `tclsh tests/logic_test.tcl`.

### Runs

| command | printed |
|---|---|
| `signoff sim build/modeltc/dryref.toml modeltc --corner tt --out build/modeltc/sim`, on a copy of signoff/dryref.toml with the modeltc bench added | code_used 16, gmin_used 1e-12, model_error_temp_c 85, model_error_mv 0.29, row model_agreement met, 75 s |
| `tclsh tests/modeltc_test.tcl` | modeltc: 53 passed, 0 failed |
| `tclsh benches/logic.tcl` | failures = 0, unknown_outputs = 0 |
| `tclsh tests/logic_test.tcl` | logic: 41 passed, 0 failed |
