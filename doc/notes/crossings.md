# Crossings of the specification's ranges

`make crossings` runs each block's shortest bench, then psrr, trim, loadstep, loop and cal, at four corners of crossings/dryref_crossings.toml: slow MOS at -40 C with avdd at 3.6 V (slow_cold_high), fast MOS at 85 C with avdd at 3.0 V (fast_hot_low), and slow or fast MOS with the passives and the npn13G2 at the opposite extreme (slow_mos_fast_passives at 3.0 V and -40 C, fast_mos_slow_passives at 3.6 V and 85 C). It runs CROSSING_JOBS benches side by side (6 unless set). All figures below come from `signoff sim` on the schematic with the drawn core extracted.

## Runs on the current benches

The runs below used the benches and circuits of commit 28ffffe, through `make crossings` (CROSSING_JOBS=6), which took 1339 s of wall time and 66 CPU-minutes. 'own' means that the operating point converged from ngspice's own start, 'seed' that it converged from the nodesets of the seeding transient, with that transient's step limit (doc/notes/core.md).

| bench | slow_cold_high | fast_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|
| bias, bias_kick, lsup, latch | rows met | rows met | rows met | rows met |
| loop: phase margin, gain margin, 0 dB crossings | 106.4 deg, 17.57 dB, 1 | 103.2 deg, 17.92 dB, 1 | 104.0 deg, 17.22 dB, 1 | 105.9 deg, 18.34 dB, 1 |
| loop: unity-gain frequency | 0.54 MHz | 0.81 MHz | 0.76 MHz | 0.57 MHz |
| loop: vref at the operating point, start | 1.2279 V, own | 1.2124 V, own | 1.2190 V, own | 1.2274 V, seed (100 ns) |
| psrr at 10 kHz (45 dB), start | 47.95 dB, seed (50 ns) | 49.14 dB, own | 49.58 dB, own | 47.29 dB, own |
| loadstep: ring ratio (own row 0.3), peak, settling to 0.1 mV | 0.064, 3.28 mV, 0.64 us | 0.063, 3.05 mV, 0.44 us | 0.036, 3.18 mV, 0.12 us | 0.108, 3.21 mV, 0.90 us |
| trim: span (12 mV), largest step (0.8 mV) | 11.93 mV, 0.773 mV | 12.37 mV, 0.800 mV | 12.22 mV, 0.792 mV | 12.20 mV, 0.789 mV |
| trim: larger of the largest steps at -40 and 85 C (own row 0.824 mV at tt) | 0.806 mV | 0.800 mV | 0.821 mV | 0.789 mV |
| cal: vref, code | 1.2280 V, 16 | 1.2096 V, 17 | 1.2192 V, 16 | 1.2247 V, 17 |
| cal: settled, supply current (40 uA at tt) | 104.7 us, 27.6 uA | 102.8 us, 48.8 uA | 102.9 us, 33.5 uA | 104.8 us, 40.1 uA |
| cal: largest npn13G2 VCE (1.5 V) | 1.336 V | 1.361 V | 1.335 V | 1.368 V |

Every row of the benches run there that applies at every corner was met at the four crossings (vref_corners, settle, psrr, phase_margin, and the own rows of cal, loop, loadstep, bias, bias_kick, lsup and latch), except two trim rows, listed here and not mended:

- trim span 11.93 mV at slow_cold_high, against 12 mV;
- largest trim step 0.8003 mV at fast_hot_low, against 0.8 mV.

Both come from the supply. The step at 3.6 V is 2% below the step at 3.0 V (0.773 mV at slow_cold_high against 0.788 mV at slow_cold, 0.788 mV at fast_hot against 0.800 mV at fast_hot_low). The likely cause is the tail device (w=4u l=4u), whose drain follows the input common mode and so avdd, and whose current, and with it gm1, then rises with the supply; this was not simulated apart. The two misses leave no unit current that meets both rows at both crossings. The supply current at fast_hot_low and fast_mos_slow_passives (48.8 and 40.1 uA) is over 40 uA, a limit that the specification gives at the typical corner only. startup, tc, bias_ramp, bias_temp and latch_ramp are not among the crossing benches, so their rows were not run there.

The loop and psrr runs at tt, slow_cold and fast_hot, in the check run of commit 28ffffe (doc/notes/ci.md): phase margin 105.0, 106.5 and 103.0 degrees, gain margin 17.90, 17.66 and 17.90 dB, one crossing each, vref at the operating point 1.2207, 1.2276 and 1.2129 V; PSRR 48.58, 47.40 and 49.29 dB. Every operating point there converged from ngspice's own start.

## Failures met at the crossings, with cause and fix

| what failed | cause | fix |
|---|---|---|
| latch bench at slow_cold_high: 'timestep too small' at node clkr, 60 us, on a rising clock edge | a numerical stall at a 2 ns step limit at -40 C and 3.6 V; 1 and 1.5 ns ran through, and so did chgtol=1e-16 | step limit 1 ns (benches/latch.sp); rows met at all seven corners. Later replaced by a charge tolerance of 1e-16 with a 20 ns limit, which met the rows at the same seven corners in a twelfth of the steps (doc/notes/latch.md) |
| trim at slow_cold_high: 'timestep too small' in the bias block's xq3 at 5.1 us of the 10 us ramp, at 50 and 35 ns | the npn13G2 stall during ramps (doc/notes/core.md) | trim runs through benches/retry.tcl with 50, 20 and 35 ns; a direct run at 20 ns ran through. In the runs above the first limit ran through at every crossing |
| loop operating point at slow_cold_high and slow_mos_fast_passives at gmin 1e-10, psrr's at slow_mos_fast_passives | ngspice's gmin and source stepping fail at random on this circuit at -40 C; at slow_cold they end in 'singular matrix' at internal nodes of the arrays' dummies | where the operating point fails from ngspice's own start, both benches take it from the nodesets of a transient from rest (benches/retry.tcl -seed, doc/notes/core.md) |
| psrr at fast_mos_slow_passives, at the default gmin without a nodeset on vref: still in gmin stepping after 25 minutes | the same | both benches take the operating point at gmin 1e-14 with a nodeset of 1.22 V on vref, as psrr did before; it then converged in under a minute |
| the seed transient itself at slow_cold_high and slow_mos_fast_passives: 'timestep too small' in a qpair unit at 5 to 6 us, at every step limit | seen with ngspice's default itl4 and chgtol while the core started on the ramp, with avdd near 1.8 V; either change below alone freed some of these runs and not others | itl4=200 and chgtol=1e-16 as in the cal bench, and cal held high until 20 us so that the core starts at the full supply; the loop bench's seed still stalls in the bias block's xq3 at 6.3 us at 100 ns at slow_cold and slow_mos_fast_passives, and runs through at 50 ns |
| psrr at slow_mos_fast_passives ran its ac analysis, and a second operating-point search, after the operating point had failed | a failed operating point leaves no vector vref, and the deck's test on its length was then false, so the run went on | the psrr deck tests the length the same way as the loop deck, through op_good |
| loop at fast_mos_slow_passives on commit 28ffffe: the operating point failed from ngspice's own start, and the seeded run took about 21 minutes | the seeded run uses the sparse solver and went through dynamic gmin stepping, about 6 minutes, in its op and again in each of the loop bench's two ac analyses | none; the crossings run outside CI. In CI's three corners loop's operating point converged from its own start |

## Earlier runs

Before the input pair was degenerated, the runs of the benches as committed in c381e0c's notes gave a trim span of 12.04, 12.07, 12.45 and 11.84 mV and a largest step of 0.805, 0.792, 0.833 and 0.777 mV at slow_cold_high, fast_hot_low, slow_mos_fast_passives and fast_mos_slow_passives, phase margins of 98.2 to 102.3 degrees, gain margins of 16.03 to 16.97 dB and PSRR of 47.72 to 49.97 dB. The runs on commit a915e02, with the loop bench at gmin 1e-10, stopped on the failures above at the cold crossings. Their loop figures came from that gmin (97.4 and 99.7 degrees, 16.6 and 16.9 dB at fast_hot_low and fast_mos_slow_passives); their psrr, loadstep, trim and cal figures equalled those of the runs just named within the rounding shown in their table.
