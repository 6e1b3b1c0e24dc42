dryref trim sweep, closed loop
.include circuits/dryref.sp
.options klu method=gear reltol=1e-4 itl4=200 chgtol=1e-16

* the trim bits count from 0 to 31, one code every 8 us after a 40 us start at code 0,
* at dvdd levels with 10 ns edges through 1 kohm; bit k is a pulse of period 2**(k+1) codes
.param t0=40u tc=8u tr=10n
* supplies ramp over 2 us and the run starts from rest (uic): the closed-loop operating point
* of the whole circuit does not always converge, and the circuit starts itself well before t0
vavdd avdd 0 pwl(0 0 2u {vdd})
vdvdd dvdd 0 pwl(0 0 2u {dvdd})
vcal cal 0 0
vt0 t0s 0 pulse(0 {dvdd} {t0+tc} {tr} {tr} {tc-tr} {2*tc})
vt1 t1s 0 pulse(0 {dvdd} {t0+2*tc} {tr} {tr} {2*tc-tr} {4*tc})
vt2 t2s 0 pulse(0 {dvdd} {t0+4*tc} {tr} {tr} {4*tc-tr} {8*tc})
vt3 t3s 0 pulse(0 {dvdd} {t0+8*tc} {tr} {tr} {8*tc-tr} {16*tc})
vt4 t4s 0 pulse(0 {dvdd} {t0+16*tc} {tr} {tr} {16*tc-tr} {32*tc})
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k
vclk clk 0 0
xdut avdd dvdd 0 vref clk cal trim4 trim3 trim2 trim1 trim0 cmp ready dryref
xcload vref 0 cap_cmim w=57.7u l=57.7u

* the loop settles the amplifier input to the trip point of each code, so v(inp) - v(inn) is
* the input-referred trim; it is read 0.1 us before each code ends, and again 3 us earlier to
* show that it had settled
.control
save v(xdut.xbody.inp) v(xdut.xbody.inn) v(vref)
* ngspice can stall in the bias block's xq3 at one step limit and charge tolerance and not at
* another: in the ramp (at -40 c near 1 us, avdd near 1.5 v) and once at a trim edge (-40 c,
* 64 us, 200 ns and the default charge tolerance); the bench runs through benches/retry.tcl,
* which sets both from its list
set max_step = 50n
tran 20n 297u 0 $max_step uic
let diff = v(xdut.xbody.inp) - v(xdut.xbody.inn)
* each reading overwrites a sentinel; a reading that fails (a run cut short) leaves it, and
* the run stops below
let trip = vector(32)*0 + 1e9
let early = vector(32)*0 + 1e9
let vrefs = vector(32)*0 + 1e9
let c = 0
while c lt 32
  let tend = 40e-6 + (c + 1)*8e-6 - 0.1e-6
  let tearly = tend - 3e-6
  let dx = 1e9
  let de = 1e9
  let vx = 1e9
  meas tran dx find diff at=$&tend
  meas tran de find diff at=$&tearly
  meas tran vx find v(vref) at=$&tend
  let trip[c] = dx*1e3
  let early[c] = de*1e3
  let vrefs[c] = vx
  let c = c + 1
end

if vecmax(trip) gt 1e8 or vecmax(early) gt 1e8 or vecmax(vrefs) gt 1e8
  echo "error: a trip point was not read"
  quit 1
end
let drift = abs(trip - early)
let trim_settle_mv = vecmax(drift)
echo "trim_settle_mv = $&trim_settle_mv"
if trim_settle_mv gt 0.005
  echo "error: the trip point moved by $&trim_settle_mv mV in the last 3 us of a code"
  quit 1
end
let steps = abs(trip[1,31] - trip[0,30])
let step_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let zero = (trip[15] + trip[16])/2
let span_low = abs(trip[0] - zero)
let span_high = abs(trip[31] - zero)
let span_mv = (span_high gt span_low)*span_low + (span_high le span_low)*span_high
let weight = (vrefs[15] - vrefs[16])/(trip[16] - trip[15])*1e3
let vref_step_mv = abs(vrefs[15] - vrefs[16])*1e3

let k = 0
while k lt 31
  let s = steps[k]
  echo "step_$&k = $&s"
  let k = k + 1
end
echo "step_mv = $&step_mv"
echo "step_min_mv = $&step_min_mv"
echo "span_mv = $&span_mv"
echo "span_low_mv = $&span_low"
echo "span_high_mv = $&span_high"
echo "weight = $&weight"
echo "vref_step_mv = $&vref_step_mv"
.endc
.end
