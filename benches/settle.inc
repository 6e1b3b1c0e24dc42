.control
let n = length(time)
let index = vector(n)
let dvdd_v = v(dvdd)[n-1]
let t_end = time[n-1]

* a run that stopped before its end (ngspice gives up on a timestep) gives no figures
if t_end lt (t_stop - 1e-9)
  echo "error: the transient stopped at $&t_end s, before its end at $&t_stop s"
  quit 1
end
wrdata settle_curve.txt v(vref) v(avdd) v(done)

* final values, averaged over the last 20 us
let t_avg = t_end - 20e-6
let t_idle = t_end - 50e-6
meas tran vref_v avg v(vref) from=$&t_avg to=$&t_end

* the run must outlast the settling: a reference that still moves over the last 20 us has no
* final value
meas tran vref_end_max max v(vref) from=$&t_avg to=$&t_end
meas tran vref_end_min min v(vref) from=$&t_avg to=$&t_end
let end_drift_mv = (vref_end_max - vref_end_min)*1e3
if end_drift_mv gt 0.1
  echo "error: vref still moved by $&end_drift_mv mV over the last 20 us"
  quit 1
end
meas tran iavdd_avg avg i(vavdd) from=$&t_idle to=$&t_end
let iavdd_ua = -iavdd_avg*1e6
let half = dvdd_v/2
let code = 16*(v(trim4)[n-1] gt half) + 8*(v(trim3)[n-1] gt half) + 4*(v(trim2)[n-1] gt half) + 2*(v(trim1)[n-1] gt half) + (v(trim0)[n-1] gt half)

* settling from t_ref: done high and vref within 1 mV of final from then on
let high = v(done) gt half
let outside = abs(v(vref) - vref_v) gt 1e-3
let last_out = vecmax(outside*index)
let first_done = vecmin((1 - high)*n + high*index)
if vecmax(high) lt 0.5
  let settled_s = 1
else
  let next = last_out + 1
  let after = next - (next gt (n - 1))
  let t_out = time[after]
  let t_done = time[first_done]
  let settled_s = (t_out gt t_done)*t_out + (t_out le t_done)*t_done
end
* a reference already settled at t_ref reads 0
let settle_s = settled_s - t_ref
let settle_us = abs((settle_s gt 0)*settle_s)*1e6

* collector-emitter peak of every npn13g2: the core arrays (dummies sit at 0 V), the bias
* block's xq1 diode, xq2a to xq2h and xq3
define higher(a, b) (a gt b)*a + (a le b)*b
let vce_peak_v = vecmax(v(xdut.xbody.c1) - v(xdut.xbody.e1))
let vce_peak_v = higher(vce_peak_v, vecmax(v(xdut.xbody.c2) - v(xdut.xbody.e2)))
let vce_peak_v = higher(vce_peak_v, vecmax(v(xdut.xbody.xbias.base)))
let vce_peak_v = higher(vce_peak_v, vecmax(v(xdut.xbody.xbias.qc) - v(xdut.xbody.xbias.emit)))
let vce_peak_v = higher(vce_peak_v, vecmax(v(xdut.xbody.xbias.qc3)))

* input common mode while calibrating and at the end
let t_last = time[first_done] - 5e-6
meas tran vcm_cal_v find v(xdut.xbody.inp) at=$&t_last
let vcm_v = v(xdut.xbody.inp)[n-1]

echo "vref_v = $&vref_v"
echo "end_drift_mv = $&end_drift_mv"
echo "$settle_name = $&settle_us"
echo "iavdd_ua = $&iavdd_ua"
echo "code = $&code"
echo "vce_peak_v = $&vce_peak_v"
echo "vcm_cal_v = $&vcm_cal_v"
echo "vcm_v = $&vcm_v"
.endc
