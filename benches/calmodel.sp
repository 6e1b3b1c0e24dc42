dryref calibration on transistors, one mismatch sample
.include circuits/dryref.sp
.options method=gear reltol=1e-4 itl1=1000 itl4=200 chgtol=1e-16

* both searches are successive approximations in one transient from rest, msb first, as the
* logic makes them: the control block pauses the run at the end of each trial code, reads the
* circuit, and sets the next code on the trim sources. calibrating, from t0, tc a code (the
* logic's clock period: near its trip the comparator's reading depends on the code before); cal
* falls after the fifth trial and code 16 is held for the loop to settle; closed loop, the
* first trial (code 16) ends at t1 + tl and each later code lasts tl; a last code, the
* calibration-state code, is read in the closed loop
.param t0=40u tc=10u t1=150u tl=8u tr=10n
vavdd avdd 0 pwl(0 0 20u {vdd})
vdvdd dvdd 0 pwl(0 0 20u {dvdd})
vcal cals 0 pwl(0 {dvdd} {t0+5*tc} {dvdd} {t0+5*tc+tr} 0)
rcal cals cal 1k

* trim sources, set by the control block. a set code is a step of the source; 1k and 10 pF
* make it an edge of 10 ns time constant, which ngspice follows (a bare step stalled the
* bias block's xq3 in the first step after it)
vt4 t4s 0 0
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k
ct4 trim4 0 10p
ct3 trim3 0 10p
ct2 trim2 0 10p
ct1 trim1 0 10p
ct0 trim0 0 10p
vclk clk 0 0
xdut avdd dvdd 0 vref clk cal trim4 trim3 trim2 trim1 trim0 cmp ready dryref
xcload vref 0 cap_cmim w=57.7u l=57.7u

* an operating point of the whole circuit in the calibration state often fails to converge,
* so both searches read one transient from rest; a closed-loop reading is refused when the
* input still moved in the last 3 us of its code
.control
save v(avdd) v(dvdd) v(vref) v(xdut.xbody.out) v(xdut.xbody.inp) v(xdut.xbody.inn)

* the pauses: the start of the first calibrating trial, the end of each of the five, then the
* end of each of the five closed-loop trials; the run ends after the last code
compose pauses values 40e-6 50e-6 60e-6 70e-6 80e-6 90e-6 158e-6 166e-6 174e-6 182e-6 190e-6
let t_last = 198e-6
let cal_code = 0
let null_code = 0
let trial = 16
let bit = 16
let precal_v = 1e9
let loop_codes = vector(6)*0
let loop_inputs = vector(6)*0
let loop_vrefs = vector(6)*0
let walk_settle_mv = 0

* benches/retry.tcl sets the step limit, and runs the deck again with another when ngspice
* stalls in the bias block's xq3 at zero bias during the ramp
set max_step = 50n
let t_stop = pauses[0]
stop when time > $&t_stop
tran 20n 198.1u 0 $max_step uic
let p = 0
while p lt 11
  let t_pause = pauses[p]
  let t_now = time[length(time) - 1]
  if t_now lt t_pause
    echo "error: the transient stopped at $&t_now s, before the pause at $&t_pause s"
    quit 1
  end
  let t_read = t_pause - 0.1e-6
  let dvdd_here = 1e9
  meas tran dvdd_here find v(dvdd) at=$&t_read
  if dvdd_here gt 1e8
    echo "error: dvdd was not read at $&t_read s"
    quit 1
  end

  * calibrating: the bit stays while the comparator is high
  if p ge 1 and p le 5
    let out_here = 1e9
    let avdd_here = 1e9
    meas tran out_here find v(xdut.xbody.out) at=$&t_read
    meas tran avdd_here find v(avdd) at=$&t_read
    if out_here gt 1e8 or avdd_here gt 1e8
      echo "error: the comparator was not read at code $&trial"
      quit 1
    end
    if out_here gt avdd_here/2
      let cal_code = trial
    end
    let bit = floor(bit/2)
    let trial = cal_code + bit
    if p eq 5
      let trial = 16
      let bit = 16
    end
  end

  * closed loop: the bit stays while the input is still negative; code 16 gives the error
  * before calibration
  if p ge 6
    let t_early = t_read - 3e-6
    let dx = 1e9
    let de = 1e9
    let vx = 1e9
    let diff = v(xdut.xbody.inp) - v(xdut.xbody.inn)
    meas tran dx find diff at=$&t_read
    meas tran de find diff at=$&t_early
    meas tran vx find v(vref) at=$&t_read
    if dx gt 1e8 or de gt 1e8 or vx gt 1e8
      echo "error: the closed loop was not read at code $&trial"
      quit 1
    end
    let moved = abs(dx - de)*1e3
    if moved gt walk_settle_mv
      let walk_settle_mv = moved
    end
    let loop_codes[p - 6] = trial
    let loop_inputs[p - 6] = dx
    let loop_vrefs[p - 6] = vx
    if p eq 6
      let precal_v = vx
    end
    if dx lt 0
      let null_code = trial
    end
    let bit = floor(bit/2)
    let trial = null_code + bit
    if p eq 10
      let trial = cal_code
    end
  end

  * the next code on the trim sources, at dvdd's level
  let b4 = dvdd_here*floor(trial/16)
  let b3 = dvdd_here*(floor(trial/8) - 2*floor(trial/16))
  let b2 = dvdd_here*(floor(trial/4) - 2*floor(trial/8))
  let b1 = dvdd_here*(floor(trial/2) - 2*floor(trial/4))
  let b0 = dvdd_here*(trial - 2*floor(trial/2))
  alter vt4 dc = $&b4
  alter vt3 dc = $&b3
  alter vt2 dc = $&b2
  alter vt1 dc = $&b1
  alter vt0 dc = $&b0
  delete all
  if p lt 10
    let t_stop = pauses[p + 1]
    stop when time > $&t_stop
  end
  resume
  let p = p + 1
end

let t_end = time[length(time) - 1]
if t_end lt t_last
  echo "error: the transient stopped at $&t_end s"
  quit 1
end

* the closed loop at the calibration-state code
let t_read = t_last - 0.1e-6
let t_early = t_read - 3e-6
let dx = 1e9
let de = 1e9
let vx = 1e9
let diff = v(xdut.xbody.inp) - v(xdut.xbody.inn)
meas tran dx find diff at=$&t_read
meas tran de find diff at=$&t_early
meas tran vx find v(vref) at=$&t_read
if dx gt 1e8 or de gt 1e8 or vx gt 1e8
  echo "error: the closed loop was not read at the calibration-state code"
  quit 1
end
let loop_codes[5] = cal_code
let loop_inputs[5] = dx
let loop_vrefs[5] = vx
let moved = abs(dx - de)*1e3
if moved gt walk_settle_mv
  let walk_settle_mv = moved
end
echo "walk_settle_mv = $&walk_settle_mv"
if walk_settle_mv gt 0.005
  echo "error: the amplifier input moved by $&walk_settle_mv mV in the last 3 us of a code"
  quit 1
end

let precal_error_mv = (precal_v - 1.22)*1e3
let cal_dc_error_mv = (vx - 1.22)*1e3
let code_difference = cal_code - null_code
echo "precal_error_mv = $&precal_error_mv"
echo "cal_code = $&cal_code"
echo "cal_dc_error_mv = $&cal_dc_error_mv"
echo "null_code = $&null_code"
echo "code_difference = $&code_difference"

* the closed-loop readings, in the order of the codes, for the model
let k = 0
while k lt 6
  let code_here = loop_codes[k]
  let input_here = loop_inputs[k]*1e3
  let vref_here = loop_vrefs[k]
  echo "loop_code_$&k = $&code_here"
  echo "loop_input_mv_$&k = $&input_here"
  echo "loop_vref_v_$&k = $&vref_here"
  let k = k + 1
end
.endc
.end
