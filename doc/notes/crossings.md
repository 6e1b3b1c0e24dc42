# Crossings of the specification's ranges

`make crossings` runs each block's shortest bench, then psrr, trim, loadstep, loop and cal, at four corners of crossings/dryref_crossings.toml: slow MOS at -40 C with avdd at 3.6 V (slow_cold_high), fast MOS at 85 C with avdd at 3.0 V (fast_hot_low), and slow or fast MOS with the passives and the npn13G2 at the opposite extreme (slow_mos_fast_passives at 3.0 V and -40 C, fast_mos_slow_passives at 3.6 V and 85 C). The runs below were made on commit a915e02 with `signoff sim`, the four corners side by side, on the schematic with the drawn core extracted. The cal runs were stopped once and run again alone, four side by side.

| bench | slow_cold_high | fast_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|
| bias, bias_kick, lsup | rows met | rows met | rows met | rows met |
| latch | stopped: 'timestep too small' at node clkr, 60 us | rows met | rows met | rows met |
| loop | operating point failed at gmin 1e-10 | PM 97.4 deg, GM 16.6 dB, one crossing | operating point failed at gmin 1e-10 | PM 99.7 deg, GM 16.9 dB, one crossing |
| psrr | 48.3 dB | 49.5 dB | operating point failed | 47.7 dB |
| loadstep (ring ratio, own row 0.3) | 0.061 | 0.056 | 0.037 | 0.093 |
| trim (span, step) | stopped in xq3 at 5.1 us of the ramp | rows met | not finished | span 11.84 mV, under the 12 mV given at tt |
| cal: vref, code | 1.2278 V, 16 | 1.2121 V, 16 | 1.2189 V, 16 | 1.2243 V, 17 |
| cal: settled, supply current | 104.5 us, 26.2 uA | 102.2 us, 46.1 uA | 102.6 us, 31.7 uA | 104.3 us, 37.9 uA |
| cal: largest npn13G2 VCE (L3, 1.5 V) | 1.337 V | 1.361 V | 1.334 V | 1.368 V |

The calibration worked at every crossing. No row was missed by a figure except the trim span at fast_mos_slow_passives and the supply current at fast_hot_low, which the specification gives at the typical corner only. The failures are numerical: the whole-circuit operating point at the two cold crossings (the same trap as doc/notes/core.md), and transient stalls in the latch bench's clock node and in the bias block's xq3 at slow_cold with avdd at 3.6 V. None of them is mended yet, and the crossings stay on signoff/pending. The trim run at slow_mos_fast_passives was stopped before it finished.
