=======================================
DRYREF 1.22 V self-calibrating bandgap
=======================================

Function
========

DRYREF is a 1.22 V reference for an IHP SG13G2 sub-GHz transceiver. It runs from the 3.3 V
analog rail (avdd) and feeds the ADC and the synthesiser. The core is a Brokaw cell: two arrays
of 256 unit npn13G2 each carry currents in a 10:1 ratio, set by the load resistors RL1 and
RL2 = 10 RL1, so that their VBE difference appears across R1 and sets a PTAT current. Both
emitter currents flow in R2, and VBE of Q1 plus the drop on R2 gives vbg near 1.04 V, where the
sum has its smallest temperature slope with the kit's npn13G2. A two-stage Miller amplifier senses the two
load nodes and drives vref, and the divider Ra/Rb returns vbg = vref/(1 + Ra/Rb) to the bases.

The amplifier's offset reaches vref multiplied by its weight, about 3.7 V/V, so it is nulled at
power-up. While cal is high the amplifier's inputs are shorted and it acts as a comparator. A
5-bit current DAC in its first-stage load adds an input-referred trim of 0.78 mV a code, and a
successive-approximation search in the 1.2 V logic (dryref_cal) finds the code at which the
comparator trips. Then cal falls and the loop closes with that code.

Block diagram
=============

::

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

Pins
====

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Direction
     - Function
   * - avdd, vss
     - 3.3 V
     - supply
     - analog rail and ground
   * - dvdd
     - 1.2 V
     - supply
     - core rail of the logic, latches and level shifters
   * - vref
     - avdd
     - output
     - 1.22 V reference, for a 5 pF load
   * - clk
     - dvdd
     - input
     - 100 kHz calibration clock
   * - rst_n
     - dvdd
     - input
     - asynchronous reset, held low until dvdd is valid
   * - done
     - dvdd
     - output
     - calibration finished
   * - trim[4:0]
     - dvdd
     - output
     - calibrated code

Operating conditions
====================

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - avdd
     - 3.0 to 3.6 V (3.3 V typical)
   * - dvdd
     - 1.08 to 1.32 V (1.2 V typical)
   * - temperature
     - -40 to 85 C
   * - clk
     - 100 kHz
   * - vref load
     - 5 pF (cap_cmim)
   * - avdd rise time, 0 V to the final level
     - 10 us or longer

A faster rise is outside these conditions: on a 1 us rise to 3.6 V at fast_hot, npn13G2 devices
exceed the 1.5 V collector-emitter limit.

The corners are tt (typical MOS, passives and npn13G2, 3.3 V, 27 C), slow_cold (slow, 3.0 V,
-40 C) and fast_hot (fast, 3.6 V, 85 C), with a second supply of 3.6 V at each corner for the
temperature sweep.

Results
=======

Every transistor figure below comes from the whole circuit (every block as transistors, the
logic acting where the row says so) with the three drawn blocks (dryref_qpair, dryref_rptat,
dryref_inpair) taken from their capacitance extraction and the other blocks as schematics with
estimated wire loads, called "extracted core" here. Unless the run column says otherwise, a
figure comes from the `signoff run signoff/dryref.toml` of the CI check of commit c4286cd.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Run, source
   * - vref after calibration
     - 1.210 to 1.230 V (tt), 1.195 to 1.245 V
     - 1.2209 V
     - 1.2278 V
     - 1.2101 V
     - cal, extracted core
   * - calibrated code
     - 12 to 19
     - 16
     - 16
     - 17
     - cal, extracted core
   * - calibration done, vref within 1 mV, from the start of a 10 us ramp
     - 300 us
     - 103.7 us
     - 104.0 us
     - 103.3 us
     - cal, extracted core
   * - supply current from avdd, logic idle
     - 40 uA (tt)
     - 37.5 uA
     - 27.1 uA
     - 48.9 uA
     - cal, extracted core
   * - vref within 1 mV after a 1 ms avdd ramp
     - 200 us after the ramp
     - before the ramp ends
     - before the ramp ends
     - before the ramp ends
     - startup, extracted core
   * - temperature coefficient, box, -40 to 85 C, code frozen at 27 C
     - 60 ppm/C (stretch 30)
     - 35.7 ppm/C
     - 12.9 ppm/C
     - 49.0 ppm/C
     - tc, extracted core
   * - largest npn13G2 VCE, avdd at 3.6 V
     - 1.5 V
     - 1.353 V
     - 1.372 V
     - 1.336 V
     - tc, extracted core
   * - PSRR at 10 kHz
     - 45 dB
     - 48.6 dB
     - 47.4 dB
     - 49.2 dB
     - psrr, extracted core
   * - phase margin, worst 0 dB crossing
     - 50 degrees
     - 103.7 degrees
     - 105.5 degrees
     - 101.4 degrees
     - loop, extracted core
   * - gain margin
     - 10 dB
     - 17.5 dB
     - 17.1 dB
     - 17.6 dB
     - loop, extracted core
   * - unity-gain frequency
     -
     - 0.66 MHz
     - 0.53 MHz
     - 0.83 MHz
     - loop, extracted core
   * - 2 uA load step: peak, settling to 0.1 mV
     -
     - 3.28 mV, 0.14 us
     - 3.45 mV, 0.14 us
     - 3.10 mV, 0.32 us
     - loadstep, extracted core
   * - trim span each side, input-referred
     - 12 mV
     - 12.16 mV
     - 12.16 mV
     - 12.19 mV
     - trim, extracted core
   * - largest trim step, input-referred
     - 0.8 mV
     - 0.787 mV
     - 0.788 mV
     - 0.788 mV
     - trim, extracted core
   * - trim span and largest step at -40 C and 85 C, typical process and supply
     - 0.824 mV (step)
     - 11.88 mV, 0.770 mV at -40 C; 12.39 mV, 0.802 mV at 85 C
     -
     -
     - trim, extracted core
   * - vref error after calibration, 30 mismatch samples, mean and 3 sigma
     - ±10 mV
     - 0.33 mV, -7.66 to 8.32 mV
     -
     -
     - calmodel, the model's own search fed by each sample's extracted-core run
   * - vref error at the code calibrated on transistors at the logic's timing, 30 samples
     - ±10 mV
     - 0.25 mV, -7.66 to 8.15 mV
     -
     -
     - calmodel, extracted core
   * - model's calibrated code against the transistors', 30 samples
     - within one code
     - equal in 29, one code apart in 1
     -
     -
     - calmodel, model against extracted core
   * - amplifier offset while calibrating, input-referred, 30 samples, mean and 3 sigma
     - ±12 mV, the trim span
     - -1.14 mV, -7.45 to 5.17 mV
     -
     -
     - calmodel, extracted core
   * - vref error before calibration (code 16), 30 samples
     - printed
     - 1.83 mV, -22.3 to 26.0 mV
     -
     -
     - calmodel, extracted core
   * - model against transistors, largest vref difference, -40 to 85 C
     - 2 mV
     - 0.29 mV (at 85 C)
     -
     -
     - modeltc, model against extracted core
   * - output noise density at 1 kHz, and 10 Hz to 1 MHz
     -
     - 1.01 uV/sqrt(Hz), 467 uV rms
     -
     -
     - `signoff sim datasheet/dryref_datasheet.toml noise --corner tt` on commit 0361fe1, extracted core, .noise estimate
   * - logic bench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     -
     - logic, model and RTL in Icarus
   * - routed dryref_cal: violations, worst slack slow and fast, 5% derate
     - 0, 0 ns or more
     - 0, 0.430 ns, 0.181 ns
     -
     -
     - flow, stock OpenROAD flow

The specification gives the supply current at the typical corner only. At fast_hot it is
49.0 uA, stated here and not held as a limit. The trim span at -40 C at the typical corner,
11.88 mV, is not a corner of the specification and is not held as a limit either.

Calibration sequence
====================

1. dvdd comes up and rst_n is released. The logic holds cal high and the trim at code 16.
2. avdd ramps. The bias block raises ready once its currents have started, and a latch clocked
   by clk carries it into dvdd. ready first passes 1.5 V with avdd at 2.58 V (tt) on a 1 ms
   ramp.
3. Four rising clock edges after ready is seen, the logic takes the first decision. The
   comparator output is latched on the falling edge. Each bit, from the MSB, is kept while the
   comparator is high, one bit a clock period (10 us).
4. After the fifth decision, cal falls and done rises. The loop closes on the code found.

At tt the whole sequence, from the start of a 10 us avdd ramp to vref within 1 mV of its final
value, takes 103.7 us (the specification allows 300 us). When cal falls, vref overshoots toward
avdd for about 1 us before the loop pulls it back: 3.24 V at tt, 2.94 V at slow_cold and 3.52 V
at fast_hot after a 10 us ramp, and 2.81 to 2.91 V after a 1 ms ramp. A load on vref must
tolerate this pulse. The amplifier's output, which is the comparator's output at a rail while
calibrating, is joined to vref at that moment. If ready falls during a search, the
search starts again from code 16 when it returns, and a reset restarts it.

The calibration at tt after a 10 us avdd ramp (cal bench), and the start-up at tt after a 1 ms
ramp with dvdd up first (startup bench), both on the extracted core with the logic acting:

.. image:: img/calibration.png

.. image:: img/startup.png

Curves
======

The curves come from the run folders of the CI check named under Results, except the noise,
and every transistor curve is from the extracted core. `make plots` draws them with
scripts/plots.tcl.

vref against temperature at the three corners, code frozen at the 27 C calibration-state code
(tc bench, avdd at the corner's own supply):

.. image:: img/vref_temperature.png

Rejection of avdd ripple at the three corners (psrr bench):

.. image:: img/psrr.png

Loop gain and phase at tt, loop opened at vref (loop bench):

.. image:: img/loop_gain.png

vref at tt with a 2 uA load switched on at 25 us and off at 45 us, 10 ns edges (loadstep bench):

.. image:: img/loadstep.png

The 31 input-referred trim steps at tt (trim bench):

.. image:: img/trim_steps.png

Output noise density at tt, an estimate from .noise (noise bench of
datasheet/dryref_datasheet.toml):

.. image:: img/noise.png

The drawn core (dryref_qpair, dryref_rptat, dryref_inpair):

.. image:: img/dryref_qpair_layout.png

.. image:: img/dryref_rptat_layout.png

.. image:: img/dryref_inpair_layout.png

Limits of the models
====================

- Q2's array units run near 4 nA with VBE near 0.5 V, below the 0.65 V that the kit states as
  the range of its npn13G2 model. The design relies on the model's exponential there.
- Only the three matched blocks are drawn. Their extraction holds capacitance only. The other
  blocks are schematics with junction areas from the kit and estimated wire loads.
- Mismatch comes from the kit's mismatch sections, 30 samples at tt with fixed seeds.
- The noise figures come from a small-signal .noise analysis of the closed loop at code 16 and
  are an estimate. ngspice's devices are silent in transient, and the calibration's own
  switching is not in them.
- The real-number model (model/dryref_model.sv) leaves out the Early effect, settling times and
  noise. Its trim contribution does not change with temperature.
