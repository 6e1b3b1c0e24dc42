dryref calibration on transistors, one mismatch sample
.include circuits/dryref.sp
.options klu method=gear reltol=1e-4 itl1=1000 itl4=200 chgtol=1e-16

* one transient from rest, the supplies ramped over 2 us: over 20 us, two thirds of the samples
* stalled ngspice at the first step limit, in an npn13g2 while avdd passed 1 to 1.8 V.
* calibrating, the control block pauses the run at each rising clock edge of the logic's
* timeline, reads the comparator as dryref_latch samples it on the falling edge 5 us after the
* trial code was set, and sets the next code on the trim sources. code 16, the reset code,
* follows dvdd up and is held to the first decision. the first stage's output is read at the
* end of a period at fixed codes: 16, the second trial, which is always 8 or 24, and the end
* code of the same half, 0 or 31, held for a period after the fifth trial. the first stage's
* swing saturates a few codes from its trip, and these readings leave one within reach of any
* trip. code 31 is read only when the calibration code is 26 or more: below that, code 31 lies
* five codes or more above the trip, and its reading past the top of the model's window
* (benches/calmodel.tcl: 0.3 V, reached 3.1 codes above the trip at the design slope), which
* the model does not use; the fifth trial's code then stays on the pins for that period, which
* saves a code change. cal then falls with the calibration code set, and the closed loop is
* read at that code, at its neighbour on the side of the null and at code 16 (at the other
* neighbour when one of the two is 16)
vavdd avdd 0 pwl(0 0 2u {vdd})
vdvdd dvdd 0 pwl(0 0 2u {dvdd})
vcal cals 0 {dvdd}
rcal cals cal 1k
ccal cal 0 10p

* trim sources, set by the control block. a set code is a step of the source; 1k and 10 pF
* make it an edge of 10 ns time constant, which ngspice follows (a bare step stalled the bias
* block's xq3 in the first step after it). bit 4 rides on a copy of the dvdd ramp
vt4 t4s t4r 0
vt4r t4r 0 pwl(0 0 2u {dvdd})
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

* breakpoints at each pause and 10 ns after it, so that ngspice's first steps after a code
* change stay short whatever the step limit: a step as long as the limit across the 10 ns
* edge stalled the bias block's xq3
vmark mark 0 pwl(0 0 50u 0 50.01u 0 60u 0 60.01u 0 70u 0 70.01u 0 80u 0 80.01u 0 90u 0 90.01u 0
+ 100u 0 100.01u 0 112u 0 112.01u 0 120u 0 120.01u 0 128.1u 0)
rmark mark 0 1k
xdut avdd dvdd 0 vref clk cal trim4 trim3 trim2 trim1 trim0 cmp ready dryref
xcload vref 0 cap_cmim w=57.7u l=57.7u

.control
save v(avdd) v(dvdd) v(vref) v(xdut.xbody.out) v(xdut.xbody.d1) v(xdut.xbody.d2) v(xdut.xbody.inp) v(xdut.xbody.inn)

let cal_code = 0
let trial = 16
let bit = 16
let fixed_codes = vector(3)*0 + 16
let fixed_x = vector(3)*0 + 1e9
let loop_codes = vector(3)*0 - 1
let loop_inputs = vector(3)*0 + 1e9
let loop_vrefs = vector(3)*0 + 1e9
let walk_settle_mv = 0
let first_kept = 0
let end_read = 1
let on_pins = 16

* pauses: each rising edge from the second trial on, the edge that ends the end code
* and hands over, then the ends of the first two closed-loop codes (the breakpoints of vmark)
compose pauses values 50e-6 60e-6 70e-6 80e-6 90e-6 100e-6 112e-6 120e-6
let t_last = 128e-6

* benches/retry.tcl sets the step limit and the charge tolerance from its list, and runs the
* deck again with the next pair when ngspice stalls in an npn13g2 during the ramp
set max_step = 50n
let t_stop = pauses[0]
stop when time > $&t_stop
tran 20n 128.1u 0 $max_step uic
let p = 0
while p lt 9
  let t_pause = t_last
  if p lt 8
    let t_pause = pauses[p]
  end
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

  * the first stage's output d2 - d1 at the end of a period at a fixed code: code 16 before
  * the first trial's edge, which keeps it, the second trial, and the end code where it is read
  if p eq 0 or p eq 1 or (p eq 5 and end_read)
    let t_fixed = t_read - 10e-6*(p eq 0)
    let high = 1e9
    let low = 1e9
    meas tran high find v(xdut.xbody.d2) at=$&t_fixed
    meas tran low find v(xdut.xbody.d1) at=$&t_fixed
    if high gt 1e8 or low gt 1e8
      echo "error: the first stage was not read at $&t_fixed s"
      quit 1
    end
    let k = (p gt 0) + (p eq 5)
    let fixed_codes[k] = trial
    let fixed_x[k] = high - low
  end

  * the decision of the trial set one period ago, as the latch takes it on the falling edge:
  * the bit stays while the comparator is high
  if p le 4
    let t_fall = t_pause - 5e-6
    let out_here = 1e9
    let avdd_here = 1e9
    meas tran out_here find v(xdut.xbody.out) at=$&t_fall
    meas tran avdd_here find v(avdd) at=$&t_fall
    if out_here gt 1e8 or avdd_here gt 1e8
      echo "error: the comparator was not read at code $&trial"
      quit 1
    end
    if out_here gt avdd_here/2
      let cal_code = trial
    end
    if p eq 0
      let first_kept = out_here gt avdd_here/2
    end
    let bit = floor(bit/2)
    let trial = cal_code + bit
  end
  if p eq 4
    let end_read = (first_kept eq 0) or (cal_code ge 26)
    let trial = 31*first_kept
    if end_read eq 0
      let trial = on_pins
    end
  end
  if p eq 5
    alter vcal dc = 0
    let trial = cal_code
  end

  * closed loop: v(inp) - v(inn) and vref at the end of a code, and the input again 3 us
  * earlier to show that it had settled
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
  end

  * the calibration code's neighbour toward the null, then code 16 or, when one of the two is
  * 16, the other neighbour
  if p eq 6
    let trial = cal_code + 1 - 2*(dx ge 0)
    let trial = trial + 2*(trial lt 0) - 2*(trial gt 31)
  end
  if p eq 7
    let trial = 16
    if cal_code eq 16 or loop_codes[1] eq 16
      let trial = 2*cal_code - loop_codes[1]
      let trial = trial + 3*(trial lt 0) - 3*(trial gt 31)
    end
  end

  * the next code on the trim sources, at dvdd's level; bit 4's source sits on the dvdd ramp
  if p lt 8
    let b4 = dvdd_here*(floor(trial/16) - 1)
    let b3 = dvdd_here*(floor(trial/8) - 2*floor(trial/16))
    let b2 = dvdd_here*(floor(trial/4) - 2*floor(trial/8))
    let b1 = dvdd_here*(floor(trial/2) - 2*floor(trial/4))
    let b0 = dvdd_here*(trial - 2*floor(trial/2))
    alter vt4 dc = $&b4
    alter vt3 dc = $&b3
    alter vt2 dc = $&b2
    alter vt1 dc = $&b1
    alter vt0 dc = $&b0
    let on_pins = trial
    delete all
    if p lt 7
      let t_stop = pauses[p + 1]
      stop when time > $&t_stop
    end
    resume
  end
  let p = p + 1
end

echo "walk_settle_mv = $&walk_settle_mv"
if walk_settle_mv gt 0.005
  echo "error: the amplifier input moved by $&walk_settle_mv mV in the last 3 us of a code"
  quit 1
end

* the closed loop's null, the highest code whose input is negative: found from the calibration
* code and its neighbour when the input changes sign between them, otherwise from a straight
* line through the three codes
let null_code = -1
let first = loop_inputs[0]
let second = loop_inputs[1]
if first lt 0 and (second ge 0 or cal_code eq 31)
  let null_code = cal_code
end
if first ge 0 and (second lt 0 or cal_code eq 0)
  let null_code = loop_codes[1]*(cal_code gt 0)
end
if null_code lt 0
  let mean_code = mean(loop_codes)
  let mean_input = mean(loop_inputs)
  let slope = mean((loop_codes - mean_code)*(loop_inputs - mean_input))/mean((loop_codes - mean_code)*(loop_codes - mean_code))
  if slope le 0
    echo "error: the closed-loop input does not rise with the code"
    quit 1
  end
  let null_code = floor(mean_code - mean_input/slope)
  let null_code = null_code*(null_code ge 0)*(null_code le 31) + 31*(null_code gt 31)
end

let k16 = 0
let k = 0
while k lt 3
  if loop_codes[k] eq 16
    let k16 = k
  end
  let k = k + 1
end
if loop_codes[k16] ne 16
  echo "error: the closed loop was not read at code 16"
  quit 1
end
let fixed_count = 2 + end_read
if vecmax(fixed_x[0,fixed_count - 1]) gt 1e8
  echo "error: the first stage was not read at a fixed code"
  quit 1
end

let precal_error_mv = (loop_vrefs[k16] - 1.22)*1e3
let cal_dc_error_mv = (loop_vrefs[0] - 1.22)*1e3
let code_difference = cal_code - null_code
echo "cal_code = $&cal_code"
echo "precal_error_mv = $&precal_error_mv"
echo "cal_dc_error_mv = $&cal_dc_error_mv"
echo "null_code = $&null_code"
echo "code_difference = $&code_difference"

* the first stage at the fixed codes read and the closed loop at its three codes, for the model
let k = 0
while k lt fixed_count
  let code_here = fixed_codes[k]
  let x_here = fixed_x[k]
  echo "fixed_code_$&k = $&code_here"
  echo "fixed_x_v_$&k = $&x_here"
  let k = k + 1
end
let k = 0
while k lt 3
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
