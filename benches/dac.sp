dryref_dac on its bias and level shifters, d1 and d2 held
.options method=gear reltol=1e-4 itl4=200

* bias and its start-up, core kick held off as in benches/bias.sp
xbias avdd kick nbias pbias vcas ready 0 dryref_bias
xstart avdd nbias vref x calh call kick 0 dryref_startup
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
vcalh calh 0 pwl(0 0 10u {vdd})
vcall call 0 0
vx x 0 pwl(0 0 10u {vdd})
rref vref 0 350k

* gate loads of the amplifier and load blocks, and the top's wire loads
xgn 0 nbias 0 0 sg13_hv_nmos w=25u l=4u ng=25
xgc 0 vcas 0 0 sg13_hv_nmos w=22u l=1u ng=11
xw_nbias nbias 0 cparasitic c=50f
xw_pbias pbias 0 cparasitic c=50f
xw_vcas vcas 0 cparasitic c=20f

* d1 and d2 are held at the level of a replica of the mirror diode xm3 on its six nbias units,
* which follows d1 of the closed loop within 7 mV at every corner; each 0 V source reads the
* current that its node receives
xmirror mirror mirror avdd avdd sg13_hv_pmos w=60u l=2u ng=12
xsink mirror nbias 0 0 sg13_hv_nmos w=6u l=4u ng=6
ehold hold 0 mirror 0 1
vd1 d1 hold 0
vd2 d2 hold 0

* codes 0, 1, 2, 4, 8, 15, 16 and 0 again, one every tc from t0, with 10 ns edges
.param t0=40u tc=2u tr=10n
.csparam start = {t0}
.csparam slot = {tc}
vt0 t0s 0 pwl(0 0 {t0+tc} 0 {t0+tc+tr} {dvdd} {t0+2*tc} {dvdd} {t0+2*tc+tr} 0 {t0+5*tc} 0 {t0+5*tc+tr} {dvdd} {t0+6*tc} {dvdd} {t0+6*tc+tr} 0)
vt1 t1s 0 pwl(0 0 {t0+2*tc} 0 {t0+2*tc+tr} {dvdd} {t0+3*tc} {dvdd} {t0+3*tc+tr} 0 {t0+5*tc} 0 {t0+5*tc+tr} {dvdd} {t0+6*tc} {dvdd} {t0+6*tc+tr} 0)
vt2 t2s 0 pwl(0 0 {t0+3*tc} 0 {t0+3*tc+tr} {dvdd} {t0+4*tc} {dvdd} {t0+4*tc+tr} 0 {t0+5*tc} 0 {t0+5*tc+tr} {dvdd} {t0+6*tc} {dvdd} {t0+6*tc+tr} 0)
vt3 t3s 0 pwl(0 0 {t0+4*tc} 0 {t0+4*tc+tr} {dvdd} {t0+6*tc} {dvdd} {t0+6*tc+tr} 0)
vt4 t4s 0 pwl(0 0 {t0+6*tc} 0 {t0+6*tc+tr} {dvdd} {t0+7*tc} {dvdd} {t0+7*tc+tr} 0)

* trim bits through 1 kohm and the level shifters, as the top drives them
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k
xls_t4 avdd dvdd trim4 t4h t4l 0 dryref_lsup
xls_t3 avdd dvdd trim3 t3h t3l 0 dryref_lsup
xls_t2 avdd dvdd trim2 t2h t2l 0 dryref_lsup
xls_t1 avdd dvdd trim1 t1h t1l 0 dryref_lsup
xls_t0 avdd dvdd trim0 t0h t0l 0 dryref_lsup
xdac avdd pbias t4h t3h t2h t1h t0h t4l t3l t2l t1l t0l d1 d2 dryref_dac

.control
save vd1#branch vd2#branch
* the bias block's npn13g2 stalled ngspice at 6.3 us of the ramp at slow_cold, at random with
* small changes of the circuit; 50 ns steps and itl4=200 carried every run through
tran 0.1u 56u 0 50n
let diff = i(vd2) - i(vd1)

* each reading overwrites a sentinel, which a reading that fails leaves in place
let late = vector(8)*0 + 1e9
let early = vector(8)*0 + 1e9
let n = 0
while n lt 8
  let tend = start + (n + 1)*slot - 50e-9
  let tearly = tend - 0.5e-6
  let dl = 1e9
  let de = 1e9
  meas tran dl find diff at=$&tend
  meas tran de find diff at=$&tearly
  let late[n] = dl
  let early[n] = de
  let n = n + 1
end
if vecmax(abs(late)) gt 1e8 or vecmax(abs(early)) gt 1e8
  echo "error: a code was not read"
  quit 1
end

* bit weights from the one-hot codes
let rise = vector(5)
let rise[0] = late[1] - late[0]
let rise[1] = late[2] - late[0]
let rise[2] = late[3] - late[0]
let rise[3] = late[4] - late[0]
let rise[4] = late[6] - late[0]
let unit = rise[0]
let bits = rise/unit
let steer_sign = vecmin((rise gt 0) - (rise lt 0))
let msb_step_units = (late[6] - late[5])/unit
let binary = vector(5)
let binary = 2^binary
let weight_error_pct = vecmax(abs(bits/binary - 1))*100
let unit_na = unit/2*1e9

* settling within each code, and the code-0 repeat for a bias that moved during the walk
let settle_units = max(vecmax(abs(late - early)), abs(late[7] - late[0]))/abs(unit)
echo "settle_units = $&settle_units"
if settle_units gt 0.01
  echo "error: a reading moved by $&settle_units bit-0 units"
  quit 1
end

* slots 0 to 6 hold codes 0, 1, 2, 4, 8, 15 and 16
let code = vector(7)
let code[3] = 4
let code[4] = 8
let code[5] = 15
let code[6] = 16
let n = 0
while n lt 7
  let c = code[n]
  let d = late[n]*1e9
  echo diff_code_{$&c}_na = $&d
  let n = n + 1
end
let k = 0
while k lt 5
  let b = bits[k]
  echo bit_{$&k}_units = $&b
  let k = k + 1
end
echo "unit_na = $&unit_na"
echo "msb_step_units = $&msb_step_units"
echo "weight_error_pct = $&weight_error_pct"
echo "steer_sign = $&steer_sign"
.endc
.end
