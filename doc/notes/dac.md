# Trim DAC block notes

## Design

dryref_dac has five binary bits in the first-stage load of the error amplifier. Each bit is a long PMOS source on pbias (w=1.066 µm l=19.1 µm per unit, 1, 2, 4, 8 and 16 units) and a pair of PMOS switches on its drain. A set bit has tKl low and steers its current into d2, and a clear bit steers it into d1, so the sum into d1 and d2 is always 31 units. One unit carries 10.3 nA at tt, 0.43 of a pbias unit. The unit current is set by the length. Units 0.89 µm wide and 16 µm long carried 10.59, 9.66 and 11.73 nA at tt, slow_cold and fast_hot, against 12.35 and 13.82 nA for 1.066 µm at tt and fast_hot, a ratio that moved by 1% between the corners and put the trim step at slow_cold over 0.8 mV (doc/notes/core.md).

## Testbench

benches/dac.sp runs the real blocks around the DAC. dryref_bias is started by dryref_startup with the core kick held off, as in benches/bias.sp. nbias carries the gate load of the amplifier and load blocks (25 unit gates beyond the replica below), vcas the gates of the load cascodes, and nbias, pbias and vcas the wire loads of the top. The five trim bits come from dvdd-level sources through 1 kΩ and five dryref_lsup, as the top drives them. Both supplies ramp over 10 µs.

d1 and d2 are held by a voltage-controlled source at the level of a replica of the mirror diode xm3 (w=60 µm l=2 µm, twelve fingers) carrying six nbias units, the current that the input device and the common-gate replica draw from d1 in the loop. A 0 V source in each branch reads the current that the node receives. The closed-loop levels below come from the whole circuit's operating point at code 16 (the psrr deck at gmin 1e-15), and the held level from the bench at 39 µs, in runs that were not kept. Moving the held level by 0.1 V either way at tt changed the unit current by 0.02 % and no weight in its fifth digit, and holding d2 57 mV above d1 changed the unit current by under 0.01 % (both on the units of 16 µm).

| node | slow_cold | tt | fast_hot |
|---|---|---|---|
| d1, closed loop | 2.172 V | 2.567 V | 2.959 V |
| d2, closed loop | 2.226 V | 2.638 V | 3.048 V |
| held level in the bench | 2.166 V | 2.561 V | 2.953 V |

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

The figures below are from `signoff sim signoff/dryref.toml dac --corner tt,slow_cold,fast_hot` on the schematic. settle_units was 0 at every corner. One run takes 6 to 8 s of CPU time on one thread.

| figure | slow_cold | tt | fast_hot |
|---|---|---|---|
| diff_code_0_na | -287.21 | -319.58 | -357.75 |
| diff_code_1_na | -268.68 | -298.96 | -334.67 |
| diff_code_2_na | -250.15 | -278.34 | -311.59 |
| diff_code_4_na | -213.09 | -237.11 | -265.43 |
| diff_code_8_na | -138.97 | -154.63 | -173.10 |
| diff_code_15_na | -9.2647 | -10.309 | -11.540 |
| diff_code_16_na | 9.2647 | 10.309 | 11.540 |
| bit_1_units | 2.0000 | 2.0000 | 2.0000 |
| bit_2_units | 4.0000 | 4.0000 | 4.0000 |
| bit_3_units | 8.0000 | 8.0000 | 7.9999 |
| bit_4_units | 16.000 | 16.000 | 16.000 |
| unit_na | 9.2648 | 10.309 | 11.540 |
| msb_step_units | 0.99999 | 0.99999 | 0.99993 |
| weight_error_pct | 0.0003 | 0.0002 | 0.0014 |
| steer_sign | 1 | 1 | 1 |

Without mismatch the weights are binary to the fourth decimal. Two mismatch samples at tt (`--samples 2`) gave bit_4_units of 15.91 and 16.12, msb_step_units of 0.97 and 1.07 and weight_error_pct of 1.41 and 1.51.

The waveform of the difference at slow_cold shows a spike of 0.03 to 0.14 mA at each code change, the gate charge of the switches taken by the held level, and it is within 0.01 nA of its final value 9 to 12 ns after the edge. The difference at code 0 is within 0.01 nA of its final value from 15.8 µs, 26 µs before the first reading.

## Faults

Each patch was applied to a copy of the project and the bench was run there at the three corners. Both faults are caught at every corner in 6 to 8 s a run.

| fault | row | figures at slow_cold, tt, fast_hot |
|---|---|---|
| dac_steering_swapped | dac_steering | steer_sign -1 at all three; diff_code_0_na +287.21, +319.58, +357.75; unit_na negative; weights and msb_step_units unchanged, because both steps reverse |
| dac_msb_eight_units | dac_msb_step | msb_step_units -7.00 at all three; bit_4_units 8.00; diff_code_15_na +64.9, +72.2, +80.8 against diff_code_16_na -64.9, -72.2, -80.8 |

## Failures met

| what failed | cause | fix |
|---|---|---|
| At slow_cold the transient stopped at 6.3 µs with 'timestep too small' in xbias.xq1 | a 0.2 µs step limit, which the npn13G2 of the bias block does not take during the ramp | 0.1 µs, as benches/bias.sp uses |
| With the 19.1 µm units the same stall came back at slow_cold: in CI's copy with dac_steering_swapped (at xbias.tail), so that the fault went uncaught, and with itl4=200 alone in the clean circuit, while the clean bench of 0.1 µs steps ran through | the same trap, which moves with small changes of the circuit and the options | itl4=200 and a 50 ns step limit: the clean circuit and both faults at the three corners, and the failing copy, ran through |
| A walk through all 32 codes from 60 µs took 23 s at tt | most of its 4400 time points sit at the level-shifter edges | the one-hot codes, 15, 16 and the code-0 repeat, from 40 µs, in 8 to 11 s |
| sgn() in the sign figure gave 'no such function' | ngspice 45 has no sgn | (x gt 0) - (x lt 0) |
| The known-answer case read 0.0012 units of movement and bit_3_units 7.9999 | a lag of 1 ns in the case's sources under 0.1 µs steps | a 50 ns lag, fully settled within a code |
