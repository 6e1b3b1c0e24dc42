# Calibration logic notes

The calibration logic (rtl/dryref_cal.sv) is checked in Icarus by tests/rtl/dryref_cal_tb.sv and in ngspice through the d_cosim bridge in benches/dryref_cal_logic.inc, exercised by tests/cases/cosim_sar.sp. The failures below were met while bringing up these checks.

## Missing vvp file

When the vvp named by `dryref_cal_vvp` did not exist, libvvp printed "Unable to open input file" and d_cosim reported mismatched port counts (4/0 and 7/0). The transient then ran to the end with every logic output held at 0 and no error exit. One such run hung at zero CPU load instead of finishing. The cause is that d_cosim carries on without a co-simulator when the shim reports no ports. The test deck therefore checks the final code and the time at which done rises, `make test-cosim` fails on the port-count warning, and ngspice runs under a 120 s time limit.

## Output delay warning at time zero

With the default d_cosim delay of 1 ns, every run printed "output scheduled with impossible delay (0) at 1e-09". The reset values leave the co-simulator at time zero and the first timestep ends at exactly 1 ns, so the remaining delay is zero. The model now uses `delay=2n`, which is negligible against the 10 us clock period.

## Unknown model type pspnqs103va

Loading only psp103.osdi gave "Unknown model type pspnqs103va - ignored" for every buffer transistor, because the lv MOS library also defines the non-quasi-static variants. The .spiceinit written by `make test-cosim` loads psp103_nqs.osdi as well.

## Comparisons in the ngspice control script

`let x = a > b` was taken as an output redirect ("ambiguous output redirect"), and `meas ... when v(done)=$&half` failed with "Cannot evaluate vexprint1". An expression indexing several vectors with `[last]` over a continuation line produced a full-length vector rather than a scalar, and the cause was not isolated. The deck now uses `gt`, `lt` and `ne`, reads each trim bit into a scalar in a `foreach` loop, and measures done on `v(done) / dvdd` against the literal 0.5.

## Kit paths in the test deck

ngspice 45 expands an environment variable at the start of an `.include` or `.lib` path, and an unset variable is a fatal error. The test deck names the standard cells and the lv MOS models through `$PDK_ROOT`, which the Makefile exports with a default of /opt/pdk.

## Start-up at slow_cold: code 31

With the tail halved and the common-gate branches at 4 uA, the start-up bench (1 ms avdd ramp, dvdd first) ended at code 31 and 1.1814 V at slow_cold, while the cal bench (10 us ramp) found code 16 there and the start-up bench found 16 at tt and fast_hot.

| attempt | change | vcm_cal_v (inp 5 us before done) | code |
|---|---|---|---|
| 1 | as built, first decision four clock periods after ready | 1.4555 V | 31 |
| 2 | first decision fifteen periods after ready, so that avdd is higher | 1.7861 V | 31 |
| 3 | fixed leak into the start-up's dead node and a starved-loop check in ready (doc/notes/bias.md) | 1.8723 V | 16 |

A copy of the bench that saved the bias and amplifier nodes showed the cause. ready rose at 605 us with avdd at 1.79 V, and the five decisions fell between 645 and 690 us with avdd near 2.0 V. The bias loop idled there at a few nA (nbias 0.54 V against 0.92 V when running, vcas 1.15 V against 2.23 V), the amplifier's output sat at avdd and every decision kept its bit. The loop ran only from about 880 us. The kick had stopped because on a slow ramp the start-up's capacitor lifts dead by less than the unit sink draws from the idling loop, and both checks of ready passed the idling loop. Attempt 2 was taken out again. Nothing in the logic changed.

With attempt 3 the start-up bench at slow_cold ends at code 16 and 1.2276 V (`signoff sim signoff/dryref.toml startup --corner slow_cold`).

## Reset release

dryref_cal resets asynchronously (`always_ff @(posedge clk or negedge rst_n)`), and nothing in the IP synchronises the release of rst_n to clk. The cal and startup benches release rst_n at 20 us, which is also a rising clock edge, so which edge the logic leaves reset on depends on the two edges' speeds: with the clock's edges at 1 ns instead of 10 ns, cal's settling time moved by one clock period (doc/notes/ci.md, attempt 7). Nothing was changed for it: the rst_n release is the user's, and in startup the logic waits for ready hundreds of microseconds later. No bench releases rst_n away from a clock edge yet, and whether the flow bench's timing covers the release (recovery and removal) was not read.
