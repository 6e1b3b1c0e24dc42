# Crossings of the specification's ranges

`make crossings` runs each block's shortest bench, then psrr, trim, loadstep, loop and cal, at four corners of crossings/dryref_crossings.toml: slow MOS at -40 C with avdd at 3.6 V (slow_cold_high), fast MOS at 85 C with avdd at 3.0 V (fast_hot_low), and slow or fast MOS with the passives and the npn13G2 at the opposite extreme (slow_mos_fast_passives at 3.0 V and -40 C, fast_mos_slow_passives at 3.6 V and 85 C). It runs CROSSING_JOBS benches side by side (6 unless set). All figures below come from `signoff sim` on the schematic with the drawn core extracted.

## Runs on the current benches

The runs below used the benches as committed with this table. cal, trim, loadstep, bias, latch, lsup and bias_kick ran through `make crossings CROSSING_BENCHES="cal trim loadstep bias latch lsup bias_kick" CROSSING_JOBS=5`; loop and psrr ran as `signoff sim crossings/dryref_crossings.toml loop|psrr --corner C` at the same four corners and at tt, slow_cold and fast_hot. 'own' means that the operating point converged from ngspice's own start, 'seed' that it converged from the nodesets of the seeding transient, with that transient's step limit (doc/notes/core.md).

| bench | slow_cold_high | fast_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|
| bias, bias_kick, lsup, latch | rows met | rows met | rows met | rows met |
| loop: phase margin, gain margin, 0 dB crossings | 102.3 deg, 16.29 dB, 1 | 98.2 deg, 16.61 dB, 1 | 100.4 deg, 16.03 dB, 1 | 100.6 deg, 16.97 dB, 1 |
| loop: unity-gain frequency | 0.68 MHz | 1.01 MHz | 0.93 MHz | 0.73 MHz |
| loop: vref at the operating point, start | 1.2276 V, own | 1.2119 V, own | 1.2188 V, seed (50 ns) | 1.2269 V, own |
| psrr at 10 kHz (45 dB), start | 48.35 dB, own | 49.52 dB, own | 49.97 dB, seed (100 ns) | 47.72 dB, own |
| loadstep: ring ratio (own row 0.3), peak, settling to 0.1 mV | 0.061, 3.24 mV, 0.59 us | 0.056, 3.06 mV, 0.38 us | 0.037, 3.15 mV, 0.12 us | 0.093, 3.18 mV, 0.71 us |
| trim: span (12 mV at tt), largest step (0.8 mV at tt) | 12.04 mV, 0.805 mV | 12.07 mV, 0.792 mV | 12.45 mV, 0.833 mV | 11.84 mV, 0.777 mV |
| trim: largest step at -40 and 85 C (0.824 mV at tt) | 0.805 mV | 0.804 mV | 0.833 mV | 0.780 mV |
| cal: vref, code | 1.2278 V, 16 | 1.2121 V, 16 | 1.2189 V, 16 | 1.2243 V, 17 |
| cal: settled, supply current (40 uA at tt) | 104.5 us, 26.2 uA | 102.2 us, 46.1 uA | 102.6 us, 31.7 uA | 104.3 us, 37.9 uA |
| cal: largest npn13G2 VCE (L3, 1.5 V) | 1.337 V | 1.361 V | 1.334 V | 1.368 V |

Every row of the benches run there that applies at every corner was met at the four crossings: vref_corners, settle, psrr, phase_margin, and the own rows of cal, loop, loadstep, bias, bias_kick, lsup and latch. startup, tc, bias_ramp, bias_temp and latch_ramp are not among the crossing benches, so their rows were not run there. Four figures miss a limit that the specification gives at the typical corner only; they are listed here and not held as rows:

- trim span 11.84 mV at fast_mos_slow_passives, against 12 mV;
- largest trim step 0.805 mV at slow_cold_high and 0.833 mV at slow_mos_fast_passives, against 0.8 mV; the latter is also over the own row's 0.824 mV, which holds the step over temperature at tt;
- supply current 46.1 uA at fast_hot_low, against 40 uA.

The loop and psrr runs at tt, slow_cold and fast_hot on the same benches gave: phase margin 100.3, 102.8 and 97.8 degrees, gain margin 16.60, 16.43 and 16.56 dB, one crossing each, vref at the operating point 1.2204, 1.2274 and 1.2124 V; PSRR 48.97, 47.79 and 49.77 dB. Only the loop bench at slow_cold needed the seed (50 ns).

## Failures met at the crossings, with cause and fix

| what failed | cause | fix |
|---|---|---|
| latch bench at slow_cold_high: 'timestep too small' at node clkr, 60 us, on a rising clock edge | a numerical stall at a 2 ns step limit at -40 C and 3.6 V; 1 and 1.5 ns ran through, and so did chgtol=1e-16 | step limit 1 ns (benches/latch.sp); rows met at all seven corners. Later replaced by a charge tolerance of 1e-16 with a 20 ns limit, which met the rows at the same seven corners in a twelfth of the steps (doc/notes/latch.md) |
| trim at slow_cold_high: 'timestep too small' in the bias block's xq3 at 5.1 us of the 10 us ramp, at 50 and 35 ns | the npn13G2 stall during ramps (doc/notes/core.md) | trim runs through benches/retry.tcl with 50, 20 and 35 ns; a direct run at 20 ns ran through. In the runs above the first limit ran through at every crossing |
| loop operating point at slow_cold_high and slow_mos_fast_passives at gmin 1e-10, psrr's at slow_mos_fast_passives | ngspice's gmin and source stepping fail at random on this circuit at -40 C; at slow_cold they end in 'singular matrix' at internal nodes of the arrays' dummies | where the operating point fails from ngspice's own start, both benches take it from the nodesets of a transient from rest (benches/retry.tcl -seed, doc/notes/core.md) |
| psrr at fast_mos_slow_passives, at the default gmin without a nodeset on vref: still in gmin stepping after 25 minutes | the same | both benches take the operating point at gmin 1e-14 with a nodeset of 1.22 V on vref, as psrr did before; it then converged in under a minute |
| the seed transient itself at slow_cold_high and slow_mos_fast_passives: 'timestep too small' in a qpair unit at 5 to 6 us, at every step limit | seen with ngspice's default itl4 and chgtol while the core started on the ramp, with avdd near 1.8 V; either change below alone freed some of these runs and not others | itl4=200 and chgtol=1e-16 as in the cal bench, and cal held high until 20 us so that the core starts at the full supply; the loop bench's seed still stalls in the bias block's xq3 at 6.3 us at 100 ns at slow_cold and slow_mos_fast_passives, and runs through at 50 ns |
| psrr at slow_mos_fast_passives ran its ac analysis, and a second operating-point search, after the operating point had failed | a failed operating point leaves no vector vref, and the deck's test on its length was then false, so the run went on | the psrr deck tests the length the same way as the loop deck, through op_good |

## Earlier runs

The runs on commit a915e02, with the loop bench at gmin 1e-10, stopped on the failures above at the cold crossings. Their loop figures came from that gmin (97.4 and 99.7 degrees, 16.6 and 16.9 dB at fast_hot_low and fast_mos_slow_passives); their psrr, loadstep, trim and cal figures equal those of the table within the rounding shown there.
