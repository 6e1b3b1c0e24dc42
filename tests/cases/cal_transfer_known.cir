calibration-state transfer, known slope and trip
* the trim pins count as in benches/cal_transfer.sp; d2 - d1 follows {gain} a code through 77 mV
* at code {trip} through a lag of {tau}, and out falls through avdd/2 where d2 - d1 passes 77 mV
.param gain=0.0705 trip=17.4 tau=0.5u
.param t0=40u tc=8u tr=10n
vavdd avdd 0 3.3
vt0 trim0 0 pulse(0 1.2 {t0+tc} {tr} {tr} {tc-tr} {2*tc})
vt1 trim1 0 pulse(0 1.2 {t0+2*tc} {tr} {tr} {2*tc-tr} {4*tc})
vt2 trim2 0 pulse(0 1.2 {t0+4*tc} {tr} {tr} {4*tc-tr} {8*tc})
vt3 trim3 0 pwl(0 1.2 {t0+8*tc} 1.2 {t0+8*tc+tr} 0 {t0+16*tc} 0 {t0+16*tc+tr} 1.2)
vt4 trim4 0 pwl(0 0 {t0+8*tc} 0 {t0+8*tc+tr} 1.2)
bcode code 0 v = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4))/1.2
xdut code probes
.subckt probes code
xbody code body
.ends
.subckt body code
vd1 d1 0 2.58
bfirst first 0 v = 2.58 + 0.077 + {gain}*(v(code) - {trip})
rlag first d2 1k
clag d2 0 {tau/1k}
bout out 0 v = 1.65*(1 - tanh((v(d2) - 2.657)/0.002))
.ends
