Design review findings
======================

The plan was reviewed for faults before design work started. The table keeps each finding, with the test or run of this project that now covers it. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - DR1
     - One npn13G2 a side draws about 25 mV of vbg sigma, which the calibration cannot see.
     - high
     - 256 unit devices a side (128 in the first circuit), separate instances, common-centroid order with a ring of 100 dummies (scripts/gen_qpair.tcl), drawn in that order (layout/dryref_qpair.tcl).
     - ``make mismatch-qpair``: 30 samples at tt gave 2.46 mV sigma on vbg with 128 a side; it has not been run at 256 a side. At 256 a side the calmodel bench (30 samples at tt, extracted core) gave 15.3 mV sigma of vref at code 16 before calibration and 2.44 mV after (doc/notes/calmodel.md).
   * - DR2
     - Miller capacitance returned to the first-stage output ties the second stage's gate to vref, so supply rejection at 10 kHz equals the loop gain.
     - high
     - Cascode Miller through a common-gate device with a quiet, ground-referenced gate.
     - psrr at the three corners (49.0, 47.8 and 49.8 dB at tt, slow_cold and fast_hot) against ugf_hz of the loop bench (0.83, 0.65 and 1.03 MHz), extracted core, check run of commit 1bef697 (doc/notes/ci.md).
   * - DR3
     - The pair compresses the end steps, so a centre step over about 0.778 mV puts the end steps over 0.8 mV.
     - high
     - Trim units 0.98 um wide; the centre step is 0.772 mV and the largest end step 0.793 mV at tt.
     - trim at tt prints all 31 steps and both spans from zero.
   * - DR4
     - The offset weight at vref is near 3, not 1.1, and unequal load resistor areas shift apart in every sample.
     - medium
     - RL1 and RL2 from equal 20 kohm units 2 um wide, bodies on vtop.
     - trim prints weight (3.66 at tt) and vref_step_mv from codes 15 and 16 in the closed loop.
   * - DR5
     - The kit's npn model puts the least-slope sum near 1.04 V.
     - medium
     - R2/R1 = 16/24 half units and Ra/Rb = 14/75 units, from a dc temperature sweep.
     - tc prints vbg_v (1.045 V at tt) and tc_ppm at every corner.
   * - DR6
     - While calibrating, floating collectors reach 1.7 to 1.9 V collector-emitter.
     - high
     - Replica sinks of 10 and 1 nbias units hold both collectors while cal is high.
     - tc's vce_max_v covers the calibration state at -40, 27 and 85 C; cal and startup print vce_peak_v and vcm_cal_v, with own rows at 1.5 V.
   * - DR7
     - With a 1 ms avdd ramp the decisions fall at 0.2 to 0.3 V of avdd.
     - medium
     - dryref_cal waits for ready, sampled through a second dryref_latch whose output is 0 while avdd is too low, and restarts its wait when ready drops.
     - startup bench at every corner, 1 ms avdd ramp, dvdd first, rst_n at 20 us, with the code held to 12 to 19; latch_ramp's latch_false_ready row.
   * - DR8
     - An inverted sign anywhere in the decision path drives the code to an end.
     - medium
     - Own rows hold the code to 12 to 19 at every corner.
     - cal_code, startup_code and tc_code rows; the planted fault dac_steering_swapped, caught by the dac bench's row dac_steering at every corner.
   * - DR9
     - A step that grows with temperature leaves a 27 C code wrong at the ends.
     - medium
     - Ptat tail with the pair in weak inversion, trim units from a temperature-flat current.
     - trim at -40 and 85 C (own row trim_step_temperature, at most 0.824 mV: 0.813 mV at -40 C and 0.785 mV at 85 C, schematic, `signoff sim signoff/dryref.toml trim --corner tt`); bias_temp's flatness row.
   * - DR10
     - Q2's units run near 8 nA, below the model's stated range.
     - low
     - None in the circuit; recorded as a model limitation.
     - README, limitations.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - Capacitance from inn to ground lags inn against inp, and at 200 kohm limits supply rejection near 40 dB; a schematic without resistor body capacitance hides it.
     - medium
     - RL1 and RL2 have their bodies on vtop, so their own capacitance moves with vtop. The kit's rppd carries its body capacitance, so the schematic includes it; inn also carries a 15 fF wire load to ground.
     - psrr at every corner. Drawn loads are not built yet.
   * - R2
     - With dvdd up first, a latched ready that reads 1 while avdd is absent starts the search at 0.06 V of avdd and freezes an end code.
     - medium
     - The latch's level-down reads a missing avdd as 0 and its enable clears the flop; dryref_cal restarts its wait whenever ready drops while cal is high.
     - latch_ramp (latch_false_ready at every corner); tests/rtl restart cases; startup_code row.

Cases from the review of the first landed circuit
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - L1
     - The loop gain stayed near unity from about 1 to 7 MHz and reached -180 degrees 1.5 to 2 dB under it; the loop bench read only the first falling 0 dB crossing.
     - high
     - Tail halved to 2 uA and the common-gate branches raised to 4 uA (doc/notes/core.md, attempts 0 to 6). The loop bench reads the phase margin at every 0 dB crossing and the gain at every -180 degree crossing.
     - loop at every corner with the own rows loop_gain_margin (10 dB) and loop_crossings (exactly one); loadstep at every corner with the own row load_step_ringing; tests/measure.tcl cases with three crossings, the worst first and last.
   * - L2
     - The calibrated error over mismatch could not meet 10 mV at 3 sigma with 128 units a side, and the calibrated mean sat 5.5 mV high.
     - high
     - 256 units a side (16 x 32 array), the divider re-centred with half units (14 over 75); vref at code 16 is 1.2206 V at tt.
     - calmodel, 30 samples at tt with the own row cal_dc_error (±10 mV): mean 0.18 mV, 3 sigma 7.3 mV, so -7.14 to 7.51 mV (doc/notes/calmodel.md). make cal-mismatch: the logic found codes 19, 16 and 17 in three samples, the calmodel codes of the same samples (doc/notes/core.md).
   * - L3
     - When cal falls, the collectors float up before the core conducts.
     - medium
     - Not changed in this circuit; the peak is read in every cal and startup run over every npn13g2 (cal_vce_peak and startup_vce_peak at 1.5 V). It is 1.370 V at fast_hot and 1.369 V in three mismatch samples at tt.
     - cal and startup at every corner; make cal-mismatch (three samples at tt); cal at the four crossings, 1.334 to 1.368 V (doc/notes/crossings.md).
   * - L4
     - xq3's collector in dryref_bias sat at VBE plus the follower's VGS, 1.61 V at slow_cold, and the vce figures read only the core.
     - medium
     - A cascode (xmq3c, gate on vcas) on xq3's collector; tc, cal and startup read every npn13g2 of the design.
     - tc's vce_max_v (vce row), cal_vce_peak and startup_vce_peak; tests/measure.tcl cases with the peak on the bias block's devices.
   * - L5
     - The first stage's balance can differ between the calibration state and the closed loop.
     - medium
     - Measured per sample: the calibration-state code minus the closed-loop null code was 0 in 21 of 30 samples and 1 in 9, so no load was added.
     - calmodel, 30 samples at tt, with the own row cal_null_codes (-1 to 1 in every sample).
   * - L6
     - The loop bench typed its own copy of the top and never checked its operating point.
     - low
     - The top is split into dryref and dryref_body, whose drive to vref has a port of its own; the loop bench instantiates dryref_body from circuits/dryref.sp and stops when vref is off at the operating point.
     - loop at every corner.
   * - L7
     - Supply current and trim step are specified at tt only.
     - low
     - README gives the supply current at every corner; the trim bench runs at tt (with -40 and 85 C) only.
     - cal at every corner; trim at tt.
   * - L8
     - The gain margin is set by the common gate's gm, not by cc, and 6 uA a branch cost 41.8 uA.
     - high
     - Tail 2 uA, common gate 4 uA a branch: 35.4 uA at tt.
     - supply_current at tt; loop at every corner.
   * - L9
     - Grown arrays move the core's poles down.
     - high
     - The array size was chosen with the loop: 256 a side, loop run at every corner on the extracted array before the size was kept.
     - loop at every corner on the extracted core.
   * - L10
     - Large arrays make the transient benches too long for CI.
     - high
     - 256 a side; the CPU time of each bench is recorded in doc/notes/ci.md. Start-up takes about 20 minutes a corner. calmodel and tc search by successive approximation in a paused transient instead of walking the 32 codes: about 3 minutes a calmodel sample (from about 10) and 3 to 5 minutes a tc run (from 7 to 24). CI took 51 minutes in the check run of commit bdddfa6, still not near 30, because startup's runs come last in signoff's order and take up to 26 minutes each.
     - doc/notes/ci.md.
   * - L11
     - One whole R2 unit moves the slope at vref by 0.22 mV/K.
     - medium
     - R1 and R2 from half units (24 and 16).
     - tc at every corner.

Cases from the review of the specification as built
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - L17
     - The accuracy rows decided on a comparator read 9.9 us after each trial code against avdd/2, and the model's calibration-state offset was the closed-loop offset less the transistors' code difference, so the model's search landed on the transistors' code by construction.
     - medium
     - calmodel reads each decision where dryref_latch takes it, on the falling clock edge 5 us after the trial code is set. The model takes the calibration-state offset from the first stage's output d2 - d1 at fixed codes (16, the second trial's 8 or 24, and the end code 0 or 31 of the same half where its reading can lie in the model's window), placed against the second stage's trip level, and its own search finds the code (doc/notes/calmodel.md).
     - calmodel, 30 samples at tt, with the own row cal_model_codes (model's code within one of the transistors' code in every sample); ``make cal-mismatch``, the whole circuit with the latch and the logic on ten samples beside calmodel (doc/notes/calmodel.md).
   * - L18
     - A whole CI run took about 48 minutes on 8 cores and 270 CPU-minutes, more than a 2-core machine's 120 minutes.
     - medium
     - ngspice's default charge tolerance first in every transient bench's list, with the old settings as fallbacks after a stall; KLU in the transient benches; windows cut to what their rows read (cal, startup, trim, loadstep); calmodel's closed loop read at three codes instead of a second search; longer step limits with breakpoints at the code changes in calmodel and tc; the DAC faults aimed at a block bench; 2 us supply ramps in tc, trim and loadstep; step limits raised where a fixed limit or ngspice's print-step default had set the step count; the latch benches at a charge tolerance of 1e-16, which lets the step control follow their femtofarad nodes instead of a 1 ns limit. loop and psrr with KLU; calmodel's end code 31 read only where the model can use its reading; startup's clock with 1 ns edges. The check run of commit 0d18fb0 took 15.7 minutes on eight cores and 107.9 CPU-minutes. This machine's speed varies from day to day, and the same work has taken 108 to 186 CPU-minutes (149.8 in the check run of commit 10a4f83); held to two cores on a slow day, the check of commit c808c3d took 76.8 of CI's 120 minutes at 151 CPU-minutes (doc/notes/ci.md).
     - the CI record in doc/notes/ci.md, with wall time, CPU time and CPU-minutes by bench.
   * - L19
     - On a fresh clone ``make cal`` stopped at once, because the drawn core's GDS came only from ``make layout`` or ``make test``.
     - medium
     - ``make cal`` and ``make cal-mismatch`` depend on the layout target.
     - ``make cal`` on a fresh clone with an empty HOME (doc/notes/ci.md).
   * - L30
     - Trim rows met at tt only: largest step 0.829 mV at slow_cold, span 11.83 mV at fast_hot.
     - low
     - Degenerated input pair, 4 uA tail, larger PTAT share of pbias, 19.1 um units (doc/notes/core.md).
     - trim_span and trim_step at every corner.
