# Trim DAC block notes

## Design

dryref_dac has five binary bits in the first-stage load of the error amplifier. Each bit is a long PMOS source on pbias (w=1.066 µm l=16 µm per unit, 1, 2, 4, 8 and 16 units) and a pair of PMOS switches on its drain. A set bit has tKl low and steers its current into d2, and a clear bit steers it into d1, so the sum into d1 and d2 is always 31 units. One unit carries half of a pbias unit, 11.9 nA at tt.

## Testbench

benches/dac.sp runs the real blocks around the DAC. dryref_bias is started by dryref_startup with the core kick held off, as in benches/bias.sp. nbias carries the gate load of the amplifier and load blocks (24 unit gates beyond the replica below), vcas the gates of the load cascodes, and nbias, pbias and vcas the wire loads of the top. The five trim bits come from dvdd-level sources through 1 kΩ and five dryref_lsup, as the top drives them. Both supplies ramp over 10 µs.

d1 and d2 are held by a voltage-controlled source at the level of a replica of the mirror diode xm3 (w=25 µm l=1 µm, five fingers) carrying five nbias units, the current that the input device and the common-gate replica draw from d1 in the loop. A 0 V source in each branch reads the current that the node receives. The levels below come from a whole-circuit transient at code 16 with cal low, 120 µs from a 10 µs ramp, in a deck that was not kept. Moving the held level by 0.1 V either way at tt changed the unit current by 0.02 % and no weight in its fifth digit, and holding d2 57 mV above d1 changed the unit current by under 0.01 %.

| node | slow_cold | tt | fast_hot |
|---|---|---|---|
| d1, closed loop | 2.184 V | 2.581 V | 2.975 V |
| d2, closed loop | 2.226 V | 2.638 V | 3.048 V |
| held level in the bench | 2.179 V | 2.576 V | 2.969 V |

From 40 µs the trim sources step through codes 0, 1, 2, 4, 8, 15 and 16 and back to 0, 2 µs each. The current into d2 minus the current into d1 is read 50 ns before the end of each code and again 0.5 µs earlier. The run stops with an error line when a reading is missing, and when a reading moved between its two times or the repeated code 0 differs from the first by more than 0.01 bit-0 units.

| figure | meaning |
|---|---|
| diff_code_K_na | current into d2 minus the current into d1 at code K (0, 1, 2, 4, 8, 15, 16), nA |
| bit_K_units | rise of diff from code 0 to the one-hot code of bit K, over that of bit 0 (K = 0 to 4) |
| unit_na | current of bit 0, half its rise of diff, negative when bit 0 steers into d1 |
| msb_step_units | diff at code 16 minus diff at code 15, in bit-0 units |
| weight_error_pct | largest departure of bit_K_units from 2^K |
| steer_sign | smallest sign of the five one-hot rises of diff, +1 when every set bit raises d2's share |
| settle_units | larger of the movement within a code and the code-0 repeat, in bit-0 units |

The own rows dac_steering (steer_sign at least 1) and dac_msb_step (msb_step_units at least 0.5) hold at every corner. bit_0_units to bit_4_units are printed so that a model run can take the trim bit steps from them; no model bench reads them yet, and calmodel takes binary steps from its closed-loop slope. The measurements are checked in tests/measure.tcl against tests/cases/dac_known.cir, whose bit currents come from ideal sources.

## Results

The figures below are from `signoff sim signoff/dryref.toml dac --corner CORNER` on the schematic. settle_units was 0 at every corner. One run takes 8 to 11 s of CPU time on one thread.

| figure | slow_cold | tt | fast_hot |
|---|---|---|---|
| diff_code_0_na | -333.76 | -367.65 | -407.99 |
| diff_code_1_na | -312.23 | -343.93 | -381.67 |
| diff_code_2_na | -290.69 | -320.21 | -355.35 |
| diff_code_4_na | -247.63 | -272.77 | -302.70 |
| diff_code_8_na | -161.50 | -177.89 | -197.42 |
| diff_code_15_na | -10.766 | -11.860 | -13.160 |
| diff_code_16_na | 10.766 | 11.860 | 13.160 |
| bit_1_units | 2.0000 | 2.0000 | 2.0000 |
| bit_2_units | 4.0000 | 4.0000 | 4.0000 |
| bit_3_units | 8.0000 | 8.0000 | 7.9999 |
| bit_4_units | 16.000 | 16.000 | 15.9998 |
| unit_na | 10.766 | 11.860 | 13.161 |
| msb_step_units | 0.99999 | 0.99999 | 0.99994 |
| weight_error_pct | 0.0002 | 0.0004 | 0.0013 |
| steer_sign | 1 | 1 | 1 |

Without mismatch the weights are binary to the fourth decimal. Two mismatch samples at tt (`--samples 2`) gave bit_4_units of 15.90 and 16.13, msb_step_units of 0.97 and 1.08 and weight_error_pct of 1.55 and 1.67.

The waveform of the difference at slow_cold shows a spike of up to 0.14 mA at each code change, the gate charge of the switches taken by the held level, and it is within 0.01 nA of its final value 11 ns after the edge. The difference at code 0 is within 0.01 nA of its final value from 16 µs, 24 µs before the first reading.

## Faults

Each patch was applied to a copy of the project and the bench was run there at the three corners. Both faults are caught at every corner in about 10 s a run.

| fault | row | figures at slow_cold, tt, fast_hot |
|---|---|---|
| dac_steering_swapped | dac_steering | steer_sign -1 at all three; diff_code_0_na +333.76, +367.65, +407.99; unit_na negative; weights and msb_step_units unchanged, because both steps reverse |
| dac_msb_eight_units | dac_msb_step | msb_step_units -7.00 at all three; bit_4_units 8.00; diff_code_15_na +75.4, +83.0, +92.1 against diff_code_16_na -75.4, -83.0, -92.1 |

## Failures met

| what failed | cause | fix |
|---|---|---|
| At slow_cold the transient stopped at 6.3 µs with 'timestep too small' in xbias.xq1 | a 0.2 µs step limit, which the npn13G2 of the bias block does not take during the ramp | 0.1 µs, as benches/bias.sp uses |
| A walk through all 32 codes from 60 µs took 23 s at tt | most of its 4400 time points sit at the level-shifter edges | the one-hot codes, 15, 16 and the code-0 repeat, from 40 µs, in 8 to 11 s |
| sgn() in the sign figure gave 'no such function' | ngspice 45 has no sgn | (x gt 0) - (x lt 0) |
| The known-answer case read 0.0012 units of movement and bit_3_units 7.9999 | a lag of 1 ns in the case's sources under 0.1 µs steps | a 50 ns lag, fully settled within a code |
