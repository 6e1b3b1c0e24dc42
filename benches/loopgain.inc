* double injection: t = (tv*ti - 1)/(tv + ti + 2)
* phase margin is the worst over every 0 dB crossing; gain margin is the worst over every
* crossing of -180 degrees (or an odd multiple) below the top of the sweep
.control
ac dec 40 10 1g
let tv = -v(vdrive)/v(vref)
alterparam vzac=0
alterparam izac=1
reset
if $?gmin_used
  option gmin = $gmin_used
end
ac dec 40 10 1g
let forward = -i(vz)
let ti = (1 - forward)/forward
let tv2 = ac1.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let gain_db = db(t)
let phase = 180/pi*cph(t)
wrdata loop_curve.txt gain_db phase
let f = real(frequency)
let n = length(gain_db)
let dc_gain_db = gain_db[0]
meas ac gain_10k_db find gain_db at=10k

let crossings = 0
let pm_deg = 1e9
let ugf_hz = 0
let phase_crossings = 0
let gm_db = 1e9
let gm_hz = 0
let k = 1
while k lt n
  let g0 = gain_db[k-1]
  let g1 = gain_db[k]
  if (g0 ge 0 and g1 lt 0) or (g0 lt 0 and g1 ge 0)
    let x = g0/(g0 - g1)
    let p = phase[k-1] + x*(phase[k] - phase[k-1])
    let margin = 180 + p
    let margin = margin - 360*floor((margin + 180)/360)
    let crossings = crossings + 1
    if margin lt pm_deg
      let pm_deg = margin
      let ugf_hz = f[k-1]*(f[k]/f[k-1])^x
    end
  end
  let m0 = floor((phase[k-1] + 180)/360)
  let m1 = floor((phase[k] + 180)/360)
  if m0 ne m1
    let edge = 360*((m0 gt m1)*m0 + (m0 le m1)*m1) - 180
    let x = (edge - phase[k-1])/(phase[k] - phase[k-1])
    let g = g0 + x*(g1 - g0)
    let phase_crossings = phase_crossings + 1
    if -g lt gm_db
      let gm_db = -g
      let gm_hz = f[k-1]*(f[k]/f[k-1])^x
    end
  end
  let k = k + 1
end

if crossings lt 1
  echo "error: the loop gain never crosses 0 dB between 10 Hz and 1 GHz"
  quit 1
end
* no -180 degree crossing in the sweep: the margin is read at its top
if phase_crossings lt 1
  let gm_db = -gain_db[n-1]
  let gm_hz = f[n-1]
end
echo "crossings = $&crossings"
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "gm_db = $&gm_db"
echo "gm_hz = $&gm_hz"
echo "phase_crossings = $&phase_crossings"
echo "dc_gain_db = $&dc_gain_db"
.endc
