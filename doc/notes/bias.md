# Bias and start-up design notes

## Design

The PTAT current comes from a self-biased loop of one npn13G2 against eight, with delta VBE across a 120 kOhm rppd resistor. Each branch carries 0.5 uA at 27 C. The branch of the single emitter also contains the cascode replica (w=1u l=1u at 0.5 uA, the same current density as w=2u l=1u at 1 uA) on top of a 1.3 MOhm rppd string, so the replica source sits at VBE plus a PTAT drop, about 1.27 V at tt. Its gate is vcas. A third mirror branch feeds 1 uA into one unit NMOS (w=1u l=4u), whose gate is nbias.

The temperature-flat current for pbias is the sum of VBE/R (an npn with an NMOS follower driving 1.2 MOhm of rppd) and a PTAT share from an nbias-gated NMOS. The sum flows into 38 unit PMOS devices (w=1u l=8u), so each unit carries 24 nA at tt. The PTAT share (xmn2, 9.6 um long) is set so that the trim step, which the unit current sets against the input pair's gm, is the same at the three corners (doc/notes/core.md); the unit current then varies by 0.7% from -40 to 85 C at tt.

The kick pin is the gate of the loop PMOS mirror. dryref_startup starts the loop by sinking current out of kick, which pulls that gate towards vss.

ready is the NOR of three checks. The first compares an nbias-gated sink against one pbias unit. The second compares avdd/2, taken from four equal diode-connected PMOS in their own wells, with the replica source voltage (about 1.27 V). The third compares a unit sink on nbias (1 uA once the loop runs) with a fixed leak, four PMOS (w=0.4u l=80u) in series with their gates on vss, which gives 70 nA at 2.5 V at slow_cold, 120 nA at tt and 131 to 167 nA at 3.6 V (an operating point of the stack alone into 0.1 V). The first two read a loop that idles at a few nA as ready, because both of their currents vanish together and the replica source then sits far below avdd/2; the third does not. The checks are followed by full-swing nodes, so the NOR draws no static current.

In dryref_startup the dead node is pulled up by a weak PMOS whose gate is kick, by a MIM capacitor to avdd during the ramp and by the same fixed leak as the third check. It is pulled down by a unit sink on nbias, so the kick stays on until the loop carries a few percent of its current. The kick switch is w=1u l=8u. The core kick is a pair steered between nbias (on a 4x wider device) and vref. Its output and calh are combined by a NOR whose output switches three unit sinks onto x, in series with a switch gated by call.

## Results

The block benches (benches/bias.sp, bias_ramp.sp, bias_kick.sp and bias_temp.sp) print these figures, from `signoff sim` runs of the schematic.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| ibias_ua | 0.997 | 0.702 | 1.325 |
| iu_na | 23.9 | 21.7 | 26.7 |
| vcas_v | 2.230 | 2.229 | 2.222 |
| vcas_src_v | 1.263 | 1.208 | 1.311 |
| ready_v | 3.30 | 3.00 | 3.60 |
| idd_bias_ua | 3.26 | 2.54 | 4.08 |
| start_ok | 1 | 1 | 1 |
| start_ok_ramp (1 ms) | 1 | 1 | 1 |
| ready_avdd_v (1 ms ramp) | 2.580 | 2.621 | 2.669 |
| ready_low_max_v (avdd 1.0 to 2.4 V) | 1.18 | 1.36 | 0.00 |
| iu_flat_pct | 0.70 | 0.71 | 0.77 |
| ibias_ratio | 1.53 | 1.53 | 1.54 |
| vcas_src_min_v / max_v over temperature | 1.205 / 1.313 | 1.208 / 1.316 | 1.203 / 1.311 |
| kick_on_ua | 3.05 | 2.14 | 4.05 |
| kick_122_na | 8e-5 | 4e-4 | 0.014 |
| kick_cal_na | 1e-5 | 1e-6 | 0.004 |

ready_low_max_v is the highest level of ready while avdd rises from 1.0 to 2.4 V. At tt and slow_cold ready follows avdd in short pulses below 1.4 V of avdd, while the loop is kicked and falls back; the latch reads no 1 below 1.5 V (latch_false_ready), so the own row bias_ready_low holds ready under 1.5 V there, and bias_ready_supply holds the first real ready at 2.4 V of avdd or more.

## Failures met

| what failed | cause | fix |
|---|---|---|
| avdd current 0.96 uA above the sum of the branches | the comparator output low level sat at its tail voltage (about 0.75 V) and held one NMOS of the NOR partly on | a second stage (PMOS against a 20 nA sink) gives a full-swing input to the NOR |
| ready stayed low at slow_cold | the level check compares a PTAT current with a flat one, and at -40 C the PTAT side is lowest | the sink was widened (l=46u to 36u), which puts the trip near 50 % of final at tt |
| a divider node and the new stage output shared the name low | copy error while adding the stage | the stage output was renamed bad |
| bias_kick.sp stopped at slow_cold with a timestep too small in an npn13G2 | the stand-in second stage slews vref to the rail and back, and the step control stalls in the cold npn | itl4=200 and chgtol=1e-16 in the bench options let it finish |
| start_ok and the limit checks were never printed | in a control block, > and < are read as redirection | the comparisons use gt and lt |
| The whole circuit's start-up at slow_cold (1 ms ramp) ended at code 31. bias_ramp at slow_cold showed the same loop idling from 300 to 850 us with the replica source equal to VBE (no current in its resistor string), while ready was high from 1.5 V of avdd | On a slow ramp the capacitor lifts dead by under 1 nA, less than the unit sink draws from a loop idling at a few nA at -40 C, so the kick stayed off; both checks of ready pass a loop with no current | the fixed leak into dead, and the third check of ready |
| With the leak, bias_temp stopped at fast_hot (-40 and 60 C) with 'timestep too small' in xq3 and xq1 during the 10 us ramp; an 8-device leak made it worse | The held kick (w=1u l=2u switch) drove the loop hard while avdd was near 1.7 V, and the npn13G2's zero-bias trap | a w=1u l=8u switch |
| bias_ramp then stopped at slow_cold in xq3 at 278 us | the same trap, with steps of several us on the slow ramp | a 0.2 us step limit in the bench |

## Open points

The level check of ready trips between about 40 % and 70 % of final over temperature rather than at 80 %, because its reference is the flat current. The supply check trips at 2.58 to 2.67 V on the 1 ms ramp, set by twice the replica source voltage. The nbias current follows the rppd spread, so it is 0.70 uA at slow_cold and 1.32 uA at fast_hot, and it is somewhat steeper than PTAT (ratio 1.53 to 1.54). The core kick releases slowly at slow_cold because its comparator runs on about 25 nA (1 uA still flows 1 us after vref passes 1.0 V), and the stand-in in bias_kick.sp has no regulation, so vref overshoots to avdd. idd_bias_ua includes both leak stacks, about 0.24 uA at tt by the figure above.
