dryref_latch power-up testbench
.csparam vddc = {vdd}
.csparam dvddc = {dvdd}
.options method=gear reltol=1e-4 chgtol=1e-16

* dvdd up from the start, avdd ramps over 1 ms
* in and calh are tied to avdd as in the ready instance, the worst case
* for a false 1
vdig dvdd 0 {dvdd}
vramp avdd 0 pwl(0 0 1m {vdd})
vclk clksrc 0 pulse({dvdd} 0 5u 10n 10n 4.99u 10u)
rclk clksrc clk 1k
xramp avdd dvdd avdd avdd clk q 0 dryref_latch

.control
let half = dvddc/2
save avdd clk q
* a 200 ns step limit with a charge tolerance of 1e-16, as in the latch bench: the 20 ns print
* step had limited the run to 55,000 steps, and the figures came out equal with 22,000
tran 20n 1.1m 0 200n

let early = v(avdd) lt 1.5
let falsehigh = vecmax(early*(v(q) gt half))
let high = v(q) gt half
let onset = vecmin(high*v(avdd) + (1 - high)*10)
meas tran qend find v(q) at=1.09m
echo "latch_false_high = $&falsehigh"
echo "latch_ramp_on_v = $&onset"
echo "latch_ramp_end_v = $&qend"
.endc
.end
