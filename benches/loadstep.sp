dryref load step on vref, logic idle
.include circuits/dryref.sp
.options klu method=gear reltol=1e-4 itl1=1000 itl4=200 chgtol=1e-16
.param istep=2u

* closed loop, code 16, clock parked, logic inputs through 1 kohm
* supplies ramp over 2 us and the run starts from rest (uic), so no operating point is needed;
* over a 10 us ramp, slow_cold stalled in the bias block's xq3 at the default charge tolerance
vavdd avdd 0 pwl(0 0 2u {vdd})
vdvdd dvdd 0 pwl(0 0 2u {dvdd})
vcal cals 0 0
rcal cals cal 1k
vt4 t4s 0 {dvdd}
rt4 t4s trim4 1k
vt3 t3s 0 0
rt3 t3s trim3 1k
vt2 t2s 0 0
rt2 t2s trim2 1k
vt1 t1s 0 0
rt1 t1s trim1 1k
vt0 t0s 0 0
rt0 t0s trim0 1k
vclk clks 0 0
rclk clks clk 1k
xdut avdd dvdd 0 vref clk cal trim4 trim3 trim2 trim1 trim0 cmp ready dryref
xcload vref 0 cap_cmim w=57.7u l=57.7u

* load current on vref, 10 ns edges, on at 25 us and off at 45 us. with 40 us windows, vref was
* within 2 uV of its level 20 us after the ramp and 3 us after each edge (every corner); the run
* stops if it moves by more than 5 uV over the 5 us before an edge or before a window's end
iload vref 0 pwl(0 0 25u 0 25.01u {istep} 45u {istep} 45.01u 0)

* the deviation from the level at the end of each edge's window: its largest extreme, the
* opposite peak that follows it as a share of that extreme, and the time to stay within
* 0.1 mV of the level
.control
save v(vref)
* benches/retry.tcl sets the step limit and the charge tolerance from its list, and runs the
* deck again with the next pair when ngspice stalls in an npn13g2 during the ramp
set max_step = 10n
tran 10n 65.1u 0 $max_step uic
let t_end = time[length(time) - 1]
if t_end lt 65e-6
  echo "error: the transient stopped at $&t_end s"
  quit 1
end
wrdata loadstep_curve.txt v(vref)
let index = vector(length(time))
* meas keeps seven digits, so the drift is read on vref less 1.22 V
let vshift = v(vref) - 1.22
let ring_ratio = 0
let peak_dev_mv = 0
let load_settle_us = 0
foreach edge 25e-6 45e-6
  let t_edge = $edge
  let t_stop = t_edge + 20e-6
  let t_before = t_edge - 5e-6
  let t_after = t_stop - 5e-6
  let level_before = 1e9
  let level_after = 1e9
  meas tran level_before avg v(vref) from=$&t_before to=$&t_edge
  meas tran level_after avg v(vref) from=$&t_after to=$&t_stop
  if level_before gt 1e8 or level_after gt 1e8
    echo "error: the levels around the edge at $&t_edge s were not read"
    quit 1
  end
  let v_before = 1e9
  let v_edge = 1e9
  let v_after = 1e9
  let v_stop = 1e9
  meas tran v_before find vshift at=$&t_before
  meas tran v_edge find vshift at=$&t_edge
  meas tran v_after find vshift at=$&t_after
  meas tran v_stop find vshift at=$&t_stop
  let drift_uv = 1e6*max(abs(v_edge - v_before), abs(v_stop - v_after))
  echo "drift_uv = $&drift_uv"
  if not (drift_uv le 5)
    echo "error: vref moved by $&drift_uv uV in the 5 us before the edge at $&t_edge s or before its window's end"
    quit 1
  end
  let inside = (time ge t_edge) * (time lt t_stop)
  let deviation = (v(vref) - level_after)*inside
  let low = vecmin(deviation)
  let high = vecmax(deviation)
  let i_low = vecmin((deviation gt low)*1e9 + index)
  let i_high = vecmin((deviation lt high)*1e9 + index)
  if abs(low) gt high
    let first = abs(low)
    let i_first = i_low
    let opposite = vecmax(deviation*(index gt i_first))
  else
    let first = high
    let i_first = i_high
    let opposite = -vecmin(deviation*(index gt i_first))
  end
  let ratio = opposite/first
  let peak = abs(vecmax(abs(v(vref) - level_before)*inside))*1e3
  let outside = (abs(deviation) gt 1e-4)*inside
  let last_out = vecmax(outside*index)
  let settle = (time[last_out + 1] - t_edge)*1e6
  let ring_ratio = (ratio gt ring_ratio)*ratio + (ratio le ring_ratio)*ring_ratio
  let peak_dev_mv = (peak gt peak_dev_mv)*peak + (peak le peak_dev_mv)*peak_dev_mv
  let load_settle_us = (settle gt load_settle_us)*settle + (settle le load_settle_us)*load_settle_us
end
echo "peak_dev_mv = $&peak_dev_mv"
echo "ring_ratio = $&ring_ratio"
echo "load_settle_us = $&load_settle_us"
.endc
.end
