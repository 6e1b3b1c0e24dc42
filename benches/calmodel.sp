dryref calibration on transistors, one mismatch sample
.include circuits/dryref.sp
.options method=gear reltol=1e-4 itl1=1000 itl4=200 chgtol=1e-16

* calibrating from rest, the comparator read at the end of each of 32 codes from t0, tc apart;
* then the closed loop from t1, the amplifier input and vref read at the end of each of 32
* codes, tl apart. each walk is a set of pulse trains of a fixed count, so the two add in series
.param t0=40u tc=5u t1=260u tl=8u tr=10n
vavdd avdd 0 pwl(0 0 20u {vdd})
vdvdd dvdd 0 pwl(0 0 20u {dvdd})
vcal cals 0 pwl(0 {dvdd} {t0+32*tc} {dvdd} {t0+32*tc+tr} 0)
rcal cals cal 1k

* calibration walk
vc4 t4c 0 pulse(0 {dvdd} {t0+16*tc} {tr} {tr} {16*tc-tr} {32*tc} 1)
vc3 t3c 0 pulse(0 {dvdd} {t0+8*tc} {tr} {tr} {8*tc-tr} {16*tc} 2)
vc2 t2c 0 pulse(0 {dvdd} {t0+4*tc} {tr} {tr} {4*tc-tr} {8*tc} 4)
vc1 t1c 0 pulse(0 {dvdd} {t0+2*tc} {tr} {tr} {2*tc-tr} {4*tc} 8)
vc0 t0c 0 pulse(0 {dvdd} {t0+tc} {tr} {tr} {tc-tr} {2*tc} 16)

* closed-loop walk
vl4 t4s t4c pulse(0 {dvdd} {t1+16*tl} {tr} {tr} {16*tl-tr} {32*tl} 1)
vl3 t3s t3c pulse(0 {dvdd} {t1+8*tl} {tr} {tr} {8*tl-tr} {16*tl} 2)
vl2 t2s t2c pulse(0 {dvdd} {t1+4*tl} {tr} {tr} {4*tl-tr} {8*tl} 4)
vl1 t1s t1c pulse(0 {dvdd} {t1+2*tl} {tr} {tr} {2*tl-tr} {4*tl} 8)
vl0 t0s t0c pulse(0 {dvdd} {t1+tl} {tr} {tr} {tl-tr} {2*tl} 16)
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k
vclk clk 0 0
xdut avdd dvdd 0 vref clk cal trim4 trim3 trim2 trim1 trim0 cmp ready dryref
xcload vref 0 cap_cmim w=57.7u l=57.7u

* an operating point of the whole circuit in the calibration state often fails to converge,
* so both searches read one transient from rest; the closed-loop readings are refused when
* the input still moved in the last 3 us of a code
.control
save v(avdd) v(vref) v(xdut.xbody.out) v(xdut.xbody.inp) v(xdut.xbody.inn)

* benches/retry.tcl sets the step limit, and runs the deck again with another when ngspice
* stalls in the bias block's xq3 at zero bias during the ramp
set max_step = 50n
tran 20n 516.1u 0 $max_step uic
let t_end = time[length(time) - 1]
if t_end lt 516e-6
  echo "error: the transient stopped at $&t_end s"
  quit 1
end

* comparator at each calibrating code
let high = vector(32)*0 + 1e9
let c = 0
while c lt 32
  let t_read = 40e-6 + (c + 1)*5e-6 - 0.1e-6
  let out_here = 1e9
  let avdd_here = 1e9
  meas tran out_here find v(xdut.xbody.out) at=$&t_read
  meas tran avdd_here find v(avdd) at=$&t_read
  if out_here gt 1e8 or avdd_here gt 1e8
    echo "error: the comparator was not read at code $&c"
    quit 1
  end
  let high[c] = out_here gt avdd_here/2
  let c = c + 1
end
let trip_changes = mean(abs(high[1,31] - high[0,30]))*31

* input and vref at each closed-loop code
let diff = v(xdut.xbody.inp) - v(xdut.xbody.inn)
let input = vector(32)*0 + 1e9
let early = vector(32)*0 + 1e9
let vrefs = vector(32)*0 + 1e9
let c = 0
while c lt 32
  let t_read = 260e-6 + (c + 1)*8e-6 - 0.1e-6
  let t_early = t_read - 3e-6
  let dx = 1e9
  let de = 1e9
  let vx = 1e9
  meas tran dx find diff at=$&t_read
  meas tran de find diff at=$&t_early
  meas tran vx find v(vref) at=$&t_read
  let input[c] = dx*1e3
  let early[c] = de*1e3
  let vrefs[c] = vx
  let c = c + 1
end
if vecmax(input) gt 1e8 or vecmax(early) gt 1e8 or vecmax(vrefs) gt 1e8
  echo "error: a closed-loop code was not read"
  quit 1
end
let walk_settle_mv = vecmax(abs(input - early))
echo "walk_settle_mv = $&walk_settle_mv"
if walk_settle_mv gt 0.005
  echo "error: the amplifier input moved by $&walk_settle_mv mV in the last 3 us of a code"
  quit 1
end
let null_changes = mean(abs((input[1,31] lt 0) - (input[0,30] lt 0)))*31

* successive approximation, msb first: a bit stays while the comparator is high, or while
* the closed loop's input is still negative
let cal_code = 0
let null_code = 0
let bit = 16
while bit ge 1
  let trial = cal_code + bit
  if high[trial] gt 0.5
    let cal_code = trial
  end
  let trial = null_code + bit
  if input[trial] lt 0
    let null_code = trial
  end
  let bit = floor(bit/2)
end

let precal_error_mv = (vrefs[16] - 1.22)*1e3
let cal_dc_error_mv = (vrefs[cal_code] - 1.22)*1e3
let code_difference = cal_code - null_code
echo "trip_changes = $&trip_changes"
echo "null_changes = $&null_changes"
echo "precal_error_mv = $&precal_error_mv"
echo "cal_code = $&cal_code"
echo "cal_dc_error_mv = $&cal_dc_error_mv"
echo "null_code = $&null_code"
echo "code_difference = $&code_difference"
.endc
.end
