dryref_lsup testbench
.csparam vddc = {vdd}
.csparam dvddc = {dvdd}
.options method=gear reltol=1e-4

vdig dvdd 0 {dvdd}

* toggling, avdd steady
vavdd avdd 0 {vdd}
vsrc src 0 pulse(0 {dvdd} 5u 10n 10n 10u 20u)
rsrc src a 1k
xshift avdd dvdd a yh yl 0 dryref_lsup
xloadh yh 0 cap_cmim w=5.77u l=5.77u
xloadl yl 0 cap_cmim w=5.77u l=5.77u

* power-up, 10 us ramp
vfast afast 0 pwl(0 0 10u {vdd})
rfh dvdd afh 1k
rfl afl 0 1k
xfasth afast dvdd afh yfhh yfhl 0 dryref_lsup
xfastl afast dvdd afl yflh yfll 0 dryref_lsup
xloadfhh yfhh 0 cap_cmim w=5.77u l=5.77u
xloadfhl yfhl 0 cap_cmim w=5.77u l=5.77u
xloadflh yflh 0 cap_cmim w=5.77u l=5.77u
xloadfll yfll 0 cap_cmim w=5.77u l=5.77u

* power-up, 1 ms ramp
vslow aslow 0 pwl(0 0 1m {vdd})
rsh dvdd ash 1k
rsl asl 0 1k
xslowh aslow dvdd ash yshh yshl 0 dryref_lsup
xslowl aslow dvdd asl yslh ysll 0 dryref_lsup
xloadshh yshh 0 cap_cmim w=5.77u l=5.77u
xloadshl yshl 0 cap_cmim w=5.77u l=5.77u
xloadslh yslh 0 cap_cmim w=5.77u l=5.77u
xloadsll ysll 0 cap_cmim w=5.77u l=5.77u

.control
let ha = dvddc/2
let hy = vddc/2

* delay and levels. a 20 ns step limit: without one, ngspice took the 1 ns print step as its
* limit, 30,000 steps where the edges need a few hundred; at the three corners 20 ns gave the
* delay within 0.003 ns and the static current within 0.02 pA of the 1 ns runs
save a yh yl vavdd#branch afast yfhh yfhl yflh yfll aslow yshh yshl yslh ysll
tran 1n 30u 0 20n
meas tran d1 trig v(a) val=$&ha rise=1 targ v(yh) val=$&hy rise=1
meas tran d2 trig v(a) val=$&ha rise=1 targ v(yl) val=$&hy fall=1
meas tran d3 trig v(a) val=$&ha fall=1 targ v(yh) val=$&hy fall=1
meas tran d4 trig v(a) val=$&ha fall=1 targ v(yl) val=$&hy rise=1
meas tran hi find v(yh) at=14u
meas tran lo1 find v(yh) at=24u
meas tran lo2 find v(yl) at=14u
meas tran ihigh avg i(vavdd) from=13u to=14.9u
meas tran ilow avg i(vavdd) from=23u to=24.9u
let delay = 1e9*max(max(d1, d2), max(d3, d4))
let low = max(lo1, lo2)
let istatic = 1e9*max(abs(ihigh), abs(ilow))
echo "lsup_delay_ns = $&delay"
echo "lsup_high_v = $&hi"
echo "lsup_low_v = $&low"
echo "lsup_static_na = $&istatic"

* power-up follow
* the figure is the highest avdd at which any output is more than 10 % of
* avdd away from its final level, so it must stay below 1.5 V
* a 200 ns step limit on the 1 ms ramp: the 20 ns print step had limited it to 55,000 steps,
* and 200 ns gave the follow figures within 5 mV of avdd at the three corners
tran 20n 1.1m 0 200n
let wrongf = (v(yfhh) lt 0.9*v(afast)) + (v(yfhl) gt 0.1*v(afast)) + (v(yflh) gt 0.1*v(afast)) + (v(yfll) lt 0.9*v(afast))
let wrongs = (v(yshh) lt 0.9*v(aslow)) + (v(yshl) gt 0.1*v(aslow)) + (v(yslh) gt 0.1*v(aslow)) + (v(ysll) lt 0.9*v(aslow))
let followf = vecmax((wrongf gt 0)*v(afast))
let follows = vecmax((wrongs gt 0)*v(aslow))
echo "lsup_follow_fast_v = $&followf"
echo "lsup_follow_slow_v = $&follows"
.endc
.end
