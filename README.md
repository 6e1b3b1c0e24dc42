# DRYREF

DRYREF is a 1.22 V bandgap reference for an IHP SG13G2 sub-GHz transceiver. It runs from the 3.3 V analog rail (avdd, 3.0 to 3.6 V) over -40 to 85 C and feeds the ADC and the synthesiser. A Brokaw cell of two npn13G2 arrays at a 10:1 current ratio sets the reference, and a two-stage error amplifier drives it. At power-up the amplifier's inputs are shorted and it acts as a comparator, and a successive-approximation search in 1.2 V logic (dvdd) sets a 5-bit trim that nulls its offset. The loop then closes.

```
 avdd ─┬──────────────┬───────────────────────────────┐
       │ dryref_load  │ dryref_amp + dryref_inpair    │ dryref_bias, dryref_startup
       │ vtop, RL1/RL2│ pair, mirror, cc, 2nd stage   │ nbias, pbias, vcas, ready, kick
       │ cascodes     │      ▲ dryref_dac (5 bits)    │
       │  c1     c2   │      │                        │
   dryref_qpair (256+256 npn13G2, dummies)            │
       │  e1 ─ dryref_rptat (R1, R2) ─ e2             │
       └── vbg ◄─ Ra/Rb ◄─ vref ◄── amp output ───────┘
                                 │
   dryref_latch ×2 (cmp, ready) ─┴─► dvdd ─► dryref_cal (SAR) ─► dryref_lsup ×6 ─► trim, cal
```

## Results

The core's three matched blocks are drawn (layout/, Magic Tcl) and every bench of the whole circuit simulates their capacitance extraction: dryref_qpair, dryref_rptat and dryref_inpair are extracted, and the other blocks are schematics with junction areas computed by the kit and estimated wire loads. signoff's table calls every row 'met on the schematic', because the other blocks are schematics; the deck of each run holds the three drawn blocks as extracted netlists with their wiring capacitance. The figures below come from the `signoff run signoff/dryref.toml` of a `.ci/run` check on a clean clone of commit c4286cd, which ended SIGNOFF PASS with all 44 items met and the three planted faults caught (doc/notes/ci.md).

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| reference after calibration | 1.210 to 1.230 V (tt), 1.195 to 1.245 V | 1.2209 V | 1.2278 V | 1.2101 V | cal |
| calibrated code | 12 to 19 (own) | 16 | 16 | 17 | cal |
| calibration done and settled | 300 us | 103.7 us | 104.0 us | 103.3 us | cal |
| supply current, logic idle | 40 uA (tt) | 37.5 uA | 27.1 uA | 48.9 uA | cal |
| largest npn13G2 VCE while calibrating | 1.5 V (own) | 1.362 V | 1.335 V | 1.369 V | cal |
| start-up after a 1 ms ramp | 200 us | settled before the ramp ends | settled before the ramp ends | settled before the ramp ends | startup |
| code after start-up | 12 to 19 (own) | 16 | 16 | 16 | startup |
| largest npn13G2 VCE during start-up | 1.5 V (own) | 1.364 V | 1.333 V | 1.361 V | startup |
| avdd at the bias block's first ready, 1 ms ramp | 2.4 V or more (own) | 2.580 V | 2.621 V | 2.669 V | bias_ramp |
| highest ready while avdd rises from 1.0 to 2.4 V | 1.5 V (own) | 1.18 V | 1.36 V | 0.00 V | bias_ramp |
| temperature coefficient, box | 60 ppm/C (stretch 30) | 35.7 ppm/C | 12.9 ppm/C | 49.0 ppm/C | tc |
| largest npn13G2 VCE, 3.6 V | 1.5 V | 1.353 V | 1.372 V | 1.336 V | tc |
| code of the calibration-state search at 27 C | 12 to 19 (own) | 16 | 16 | 16 | tc |
| PSRR at 10 kHz | 45 dB | 48.6 dB | 47.4 dB | 49.2 dB | psrr |
| phase margin, worst 0 dB crossing | 50 deg | 103.7 deg | 105.5 deg | 101.4 deg | loop |
| gain margin, worst -180 deg crossing | 10 dB (own) | 17.5 dB | 17.1 dB | 17.6 dB | loop |
| 0 dB crossings | exactly 1 (own) | 1 | 1 | 1 | loop |
| unity-gain frequency | | 0.66 MHz | 0.53 MHz | 0.83 MHz | loop |
| 2 uA load step on vref: opposite peak over first excursion | 0.3 (own) | 0.035 | 0.030 | 0.044 | loadstep |
| 2 uA load step: peak deviation, time to stay within 0.1 mV | | 3.28 mV, 0.14 us | 3.45 mV, 0.14 us | 3.10 mV, 0.32 us | loadstep |
| trim span each side and largest step, input-referred | 12 mV, 0.8 mV | 12.16 mV, 0.787 mV | 12.16 mV, 0.788 mV | 12.19 mV, 0.788 mV | trim |
| largest trim step at -40 and 85 C | 0.824 mV (own, tt) | 0.770 mV, 0.802 mV | | | trim |
| trim span at -40 and 85 C | no row | 11.88 mV, 12.39 mV | | | trim |
| error at the code calibrated on transistors at the logic's timing, 30 samples | ±10 mV, mean and 3 sigma (own) | 0.25 mV, -7.66 to 8.15 mV | | | calmodel |
| error at code 16 before calibration, 30 samples | printed (stretch) | 1.83 mV, -22.3 to 26.0 mV | | | calmodel |
| calibration-state code minus closed-loop null code | -1 to 1, every sample (own) | 0 (19 samples), 1 (11 samples) | | | calmodel |
| model's code minus the transistors' code | -1 to 1, every sample (own) | 0 (29 samples), -1 (1 sample) | | | calmodel (model against transistors) |
| calibration-state offset, input-referred, 30 samples | ±12 mV, the trim span, mean and 3 sigma (own) | -1.14 mV, -7.45 to 5.17 mV | | | calmodel |
| error after calibration, the model's own search fed by each sample's transistor run, 30 samples | ±10 mV, mean and 3 sigma | 0.33 mV, -7.66 to 8.32 mV | | | calmodel (model) |
| model against transistors, largest vref difference over -40 to 85 C | 2 mV (tt) | 0.29 mV (at 85 C) | | | modeltc (model against extracted core) |
| failed checks of the logic bench around the model | 0 | 0 | | | logic (model and RTL) |
| outputs unknown after reset | 0 | 0 | | | logic (model and RTL) |
| violations after detailed routing, dryref_cal | 0 | 0 | | | flow |
| worst setup and hold slack, 5% derate, slow and fast Liberty | 0 ns or more | 0.430 ns slow, 0.181 ns fast | | | flow |
| trim DAC: every set bit raises d2's share; step from code 15 to 16 | sign +1; 0.5 of bit 0 or more (own) | +1; 1.000 | +1; 1.000 | +1; 1.000 | dac |

The drawn blocks, each judged alone by its own configuration (`signoff run signoff/dryref_qpair.toml` and the like) and by the project's rule measure (`make test-rules`):

| block | drawing | area | DRC, LVS | largest N+ to tie distance (LU.b, 20 um) |
|---|---|---|---|---|
| dryref_qpair | 16 x 32 unit npn13G2 of the kit's cell, common centroid, ring of 100 dummies | 29913 um2 | clean, match | 2.1 um |
| dryref_rptat | 24 + 16 equal rppd units interleaved, a dummy at each end | 2587 um2 | clean, match | no N+ area |
| dryref_inpair | 2 x 8 fingers in the order AA, BBBB, AAAA, BBBB, AA, an off separator gate between groups, a dummy at each end | 320 um2 | clean, match | 4.2 um |

Every row of the specification is built, and signoff/pending is empty. The datasheet (doc/datasheet.rst) has the curves behind these rows and the output noise, an estimate from .noise (`make noise`). The runs at the crossings of the specification's ranges are in doc/notes/crossings.md. The final check run, of commit 7f2ee43 (the figures above to their last printed digit), took 15.6 minutes on eight cores and 101.9 CPU-minutes (user and system time of the whole `.ci/run`), 1.25 times the 81.2 CPU-minutes of the check of commit c381e0c run on the same machine and day. CI's budgets are 30 minutes on eight cores and 1.3 times the CPU time of commit c381e0c's check on the same machine and day, because this machine's speed varies from day to day: the check of commit c381e0c took 66.6 and 70.7 CPU-minutes on 2026-12-27 and 81.2 on 2026-12-28, earlier checks of the same benches took 108 to 186 CPU-minutes on other days, and on a slow day the check of commit c808c3d, held to two cores, took 76.8 of the 120 minutes that CI allows there at 151 CPU-minutes (doc/notes/ci.md).

## Commands

The main job, the whole-circuit calibration at the typical corner with the logic acting, prints VREF and the code:

    make cal

The tests (the project's own short tests, then `signoff run` on every configuration in signoff/):

    make test

`.ci/run` installs what it uses and calls `make test`.

Other targets, kept out of CI:

| target | what it runs |
|---|---|
| `make layout` | the Magic scripts of the drawn blocks, into build/layout/ |
| `make test-rules` | the rule measure's own tests, then LU.b and the wide-metal spacing on the drawn blocks (also part of `make test`) |
| `make layout-png` | the pictures in doc/img/ |
| `make cal-mismatch` | the whole-circuit calibration with the latches and the logic on the first ten mismatch samples at tt, and calmodel on the same samples (doc/notes/calmodel.md) |
| `make cal-transfer` | the first stage's transfer while calibrating, without mismatch at tt, which gives calmodel's model half its trip level and slope |
| `make mismatch-qpair` | the npn arrays alone in an ideal loop, 30 mismatch samples |
| `make noise` | the output noise of the closed loop at tt (datasheet/dryref_datasheet.toml), into build/datasheet/ |
| `make plots` | the datasheet's curves in doc/img/, from the run folders of the last `signoff run` and of `make noise` |
| `make crossings` | each block's shortest bench, then psrr, trim, loadstep, loop and cal at the crossings of the specification's ranges (crossings/dryref_crossings.toml), CROSSING_JOBS (6) side by side; results in doc/notes/crossings.md |

## Tools

The project needs ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, Tcl, make, patch, Magic, KLayout, OpenROAD with Yosys and OpenROAD-flow-scripts (`$FLOW_HOME`, /opt/orfs/flow when unset), the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the sign-off command installed on this machine. `make plots` needs gnuplot (Debian's gnuplot-nox). The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

## Interface

| port | domain | direction | function |
|---|---|---|---|
| avdd, vss | 3.3 V | supply | analog rail and ground |
| dvdd | 1.2 V | supply | core rail of the logic, latches and level shifters |
| vref | avdd | output | 1.22 V reference, 5 pF load |
| clk | dvdd | input | 100 kHz calibration clock |
| rst_n | dvdd | input | asynchronous reset, held low until dvdd is valid |
| done | dvdd | output | calibration finished |
| trim[4:0] | dvdd | output | calibrated code |

The analog top `dryref` (circuits/dryref.sp) carries the logic interface (cal, trim, cmp, ready). It joins the two vref ports of `dryref_body`, which holds every block; the loop bench opens the loop between them. In simulation the logic rtl/dryref_cal.sv runs in Icarus behind ngspice's d_cosim, through benches/dryref_cal_logic.inc, with one standard-cell buffer on each output.

## Limitations

- When cal falls, vref overshoots toward avdd for about 1 us (3.24 V at tt after a 10 us ramp) before it settles; no row limits this, and no fix has been made (doc/notes/core.md).
- Q2's array units run near 4 nA with VBE near 0.5 V, below the 0.65 V that the kit states as the model's range. The design relies on the model's ideal exponential there.
- Noise comes from a small-signal .noise analysis of the closed loop and is an estimate; the devices are silent in transient.
- The real-number model in calmodel takes the sample's trim step, closed-loop offset, weight and vref at code 16 from its transistor run, and its calibration-state offset from the first stage's output at fixed codes, placed against the second stage's trip level and the first stage's slope of the part without mismatch (`make cal-transfer`). Its other parameters are the design values of model/design.tcl; in modeltc every parameter comes from block runs at the corner (doc/notes/model.md, doc/notes/calmodel.md).
- The whole circuit's operating point does not always converge in ngspice (612 npn13G2, most of them at zero bias while calibrating). The loop and psrr benches run through benches/retry.tcl -seed -gmin, which runs the deck again at gmin 1e-12 when the operating point fails from ngspice's own start, and then from the nodesets of a transient from rest; tc tries a few gmin values in turn, and the calibration-state searches run as transients from rest (doc/notes/core.md).
- The kit's npn13G2 can stall a transient ('timestep too small') at one step limit or charge tolerance and not at another. The cal, startup, tc, trim, loadstep and calmodel benches run through benches/retry.tcl, which runs the deck again with the next step limit and charge tolerance of a list when it stalls and prints the figures of the first complete run. The first of each list is ngspice's default charge tolerance, which takes far fewer steps than the 1e-16 of the fallbacks (doc/notes/ci.md).
