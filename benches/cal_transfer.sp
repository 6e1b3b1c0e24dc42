dryref calibration-state transfer of the first stage, codes 8 to 24
.include circuits/dryref.sp
.options klu method=gear reltol=1e-4 itl1=1000 itl4=200 chgtol=1e-16

* calibrating, the trim counts up one code every 8 us from code 8 at 40 us; d2 - d1 is read at
* the end of each code, and at the moment out falls through avdd/2, which is where the second
* stage trips. the slope is taken over the codes whose reading lies up to 0.3 V below the trip
* level, the side from which calmodel's model half mostly reaches the trip
.param t0=40u tc=8u tr=10n
vavdd avdd 0 pwl(0 0 20u {vdd})
vdvdd dvdd 0 pwl(0 0 20u {dvdd})
vcal cals 0 {dvdd}
rcal cals cal 1k
vt0 t0s 0 pulse(0 {dvdd} {t0+tc} {tr} {tr} {tc-tr} {2*tc})
vt1 t1s 0 pulse(0 {dvdd} {t0+2*tc} {tr} {tr} {2*tc-tr} {4*tc})
vt2 t2s 0 pulse(0 {dvdd} {t0+4*tc} {tr} {tr} {4*tc-tr} {8*tc})
vt3 t3s 0 pwl(0 0 20u {dvdd} {t0+8*tc} {dvdd} {t0+8*tc+tr} 0 {t0+16*tc} 0 {t0+16*tc+tr} {dvdd})
vt4 t4s 0 pwl(0 0 {t0+8*tc} 0 {t0+8*tc+tr} {dvdd})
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

.control
save v(avdd) v(xdut.xbody.d1) v(xdut.xbody.d2) v(xdut.xbody.out)
tran 20n 176.1u 0 50n uic
let t_end = time[length(time) - 1]
if t_end lt 176e-6
  echo "error: the transient stopped at $&t_end s"
  quit 1
end
let x = v(xdut.xbody.d2) - v(xdut.xbody.d1)
let readings = vector(17)*0 + 1e9
let c = 0
while c lt 17
  let t_read = 40e-6 + (c + 1)*8e-6 - 0.1e-6
  let here = 1e9
  meas tran here find x at=$&t_read
  let readings[c] = here
  let c = c + 1
end
if vecmax(readings) gt 1e8
  echo "error: the first stage was not read at every code"
  quit 1
end

* out falls once, at the code where the trip is passed
let half = v(avdd)[length(time) - 1]/2
let t_trip = -1
meas tran t_trip when v(xdut.xbody.out)=$&half fall=1
if t_trip lt 40e-6
  echo "error: out did not fall through avdd/2 during the walk"
  quit 1
end
let trip_x_v = 1e9
meas tran trip_x_v find x at=$&t_trip
let near = (readings le trip_x_v)*(readings ge trip_x_v - 0.3)
let count = mean(near)*17
if count lt 2
  echo "error: fewer than two codes lie near the trip"
  quit 1
end
let codes = vector(17) + 8
let mean_code = mean(near*codes)*17/count
let mean_x = mean(near*readings)*17/count
let gain_v = mean(near*(codes - mean_code)*(readings - mean_x))/mean(near*(codes - mean_code)*(codes - mean_code))
let c = 0
while c lt 17
  let code_here = codes[c]
  let x_here = readings[c]
  echo "x_v_$&code_here = $&x_here"
  let c = c + 1
end
echo "trip_x_v = $&trip_x_v"
echo "gain_v = $&gain_v"
.endc
.end
