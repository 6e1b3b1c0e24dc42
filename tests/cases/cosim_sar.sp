cosim_sar: calibration search of dryref_cal through the Icarus co-simulation

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/dryref_cal_logic.inc

.param dvdd=1.2
.param target_code=19
.csparam dvdd={dvdd}
.csparam target_code={target_code}

* supplies
vdvdd dvdd 0 {dvdd}
vvss vss 0 0

* stimulus
* Rising clock edges sit at 2.5 us + n * 10 us, so neither the reset release
* nor the rise of ready lands on an edge.
vclock clk_source 0 pulse(0 {dvdd} 2.5u 10n 10n 4.99u 10u)
rclock clk_source clk 1k
vreset rst_n 0 pwl(0 0 20u 0 20.01u {dvdd})
vready ready 0 pwl(0 0 25u 0 25.01u {dvdd})

* comparator
* The code is read back from the buffered trim outputs and compared against
* target_code + 0.5. The output is a narrow linear ramp rather than a step
* to keep the source continuous while the trim lines switch.
bcomparator cmp 0 v={dvdd} * max(0, min(1, 4 * ({target_code} + 0.5 - (
+ 16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / {dvdd})))

xlogic dvdd vss clk rst_n ready cmp cal trim4 trim3 trim2 trim1 trim0 done dryref_cal_logic

.control
tran 50n 150u

let failures = 0
let half = dvdd / 2
let last = length(time) - 1
let final_code = 0
foreach bit 4 3 2 1 0
  let level = v(trim$bit)[last]
  if level gt half
    let final_code = final_code + 2^$bit
  end
end
echo "final_code = $&final_code"

let done_us = -1
let done_level = v(done) / dvdd
meas tran done_rise when done_level=0.5 rise=1
if length(done_rise) gt 0
  let done_us = done_rise * 1e6
end
echo "done_us = $&done_us"

* ready is first seen at the 32.5 us edge and the last decision is eight edges later
if final_code ne target_code
  echo "FAIL: final code $&final_code, expected $&target_code"
  let failures = failures + 1
end
if done_us lt 112.5 or done_us gt 113
  echo "FAIL: done rose at $&done_us us, expected 112.5 us"
  let failures = failures + 1
end
let level = v(cal)[last]
if level gt half
  echo "FAIL: cal still high at the end"
  let failures = failures + 1
end
echo "cosim_failures = $&failures"
if failures gt 0
  quit 1
end
quit 0
.endc

.end
