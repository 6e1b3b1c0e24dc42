dryref_latch testbench
.csparam vddc = {vdd}
.csparam dvddc = {dvdd}
.options method=gear reltol=1e-4 chgtol=1e-16

vdig dvdd 0 {dvdd}
vclk clksrc 0 pulse({dvdd} 0 5u 10n 10n 4.99u 10u)

* decisions, calh high
* in leaves the old level after each rising edge, passes mid-rail and
* settles to the new level within 2 us, like the comparator
vdata avdd 0 {vdd}
vin in 0 pwl(0 0.3 10.1u 0.3 10.2u {vdd/2} 12u {vdd-0.3}
+ 20.1u {vdd-0.3} 20.2u {vdd/2} 22u 0.3
+ 30.1u 0.3 30.2u {vdd/2} 32u {vdd-0.3}
+ 40.1u {vdd-0.3} 40.2u {vdd/2} 42u {vdd}
+ 50.1u {vdd} 50.2u {vdd/2} 52u 0
+ 60.1u 0 60.2u {vdd/2} 62u {vdd-0.3}
+ 70.1u {vdd-0.3} 70.2u {vdd/2} 72u 0.3
+ 80.1u 0.3 80.2u {vdd/2} 82u {vdd-0.3})
rclk clksrc clk 1k
xdata avdd dvdd in avdd clk q 0 dryref_latch

* calh low after 30 us, in held at mid-rail from 40 us
vidle avddi 0 {vdd}
vcal calsrc 0 pwl(0 {vdd} 30u {vdd} 30.01u 0)
rcal calsrc calh 1k
vinidle ini 0 pwl(0 {vdd-0.3} 40u {vdd-0.3} 40.1u {vdd/2})
rclki clksrc clki 1k
xidle avddi dvdd ini calh clki qi 0 dryref_latch

* ready use, calh tied to avdd, full-swing input
vready avddr 0 {vdd}
vinr inrsrc 0 pulse(0 {vdd} 30u 10n 10n 30u 100u)
rinr inrsrc inr 1k
rclkr clksrc clkr 1k
xready avddr dvdd inr avddr clkr qr 0 dryref_latch

.control
let half = dvddc/2
save clk q qi qr vdata#branch vidle#branch vready#branch
* a charge tolerance of 1e-16 and a 20 ns step limit. ngspice holds each charge's error under
* reltol times the larger of the charge and chgtol, so at the default of 1e-14 the latch's
* femtofarad nodes were watched ten times more loosely than their own charge asks, and the step
* had to be held at 1 ns (92,000 steps): with 5 ns the solver once flipped the slave loop while s switched and
* the clock was high, and with 2 ns it stalled on a rising clock edge at ss, -40 c and 3.6 v.
* at 1e-16 the steps shrink where the latch switches by themselves: about 7,800 steps, every
* decision right at the three corners and the four crossings of crossings/dryref_crossings.toml
tran 5n 92u 0 20n

* decisions, checked from 1 us after each falling edge to the next one
compose expect values 0 1 0 1 1 0 1 0 1
let ok = 1
let k = 0
repeat 9
let t1 = 6e-6 + 10e-6*k
let t2 = 14.9e-6 + 10e-6*k
let window = (time ge t1) * (time le t2)
let qmax = vecmax(window*v(q))
let qmin = vecmin(window*v(q) + (1 - window)*10)
if expect[k] > 0.5
if qmin < 0.9*dvddc
let ok = 0
end
else
if qmax > 0.1*dvddc
let ok = 0
end
end
let k = k + 1
end
meas tran drise trig v(clk) val=$&half fall=2 targ v(q) val=$&half td=14u rise=1
meas tran dfall trig v(clk) val=$&half fall=3 targ v(q) val=$&half td=24u fall=1
let delay = 1e9*max(drise, dfall)
echo "latch_ok = $&ok"
echo "latch_delay_ns = $&delay"

* calh low, q cleared at once
let before = (time ge 26e-6) * (time le 30e-6)
let after = time ge 31e-6
let qibefore = vecmin(before*v(qi) + (1 - before)*10)
let qiafter = vecmax(after*v(qi))
meas tran iidle avg i(vidle) from=50u to=90u
let idle = 1e9*abs(iidle)
echo "latch_idle_q_before_v = $&qibefore"
echo "latch_idle_q_v = $&qiafter"
echo "latch_idle_na = $&idle"

* ready use, static in both states
meas tran irlow avg i(vready) from=20u to=29u
meas tran irhigh avg i(vready) from=50u to=59u
let ready = 1e9*max(abs(irlow), abs(irhigh))
echo "latch_ready_na = $&ready"
.endc
.end
