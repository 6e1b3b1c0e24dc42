trim DAC measurement, known bit currents
* the codes follow benches/dac.sp; bit k steers {wk} units of {unit} into d2 when set, or into d1
* with swap=1; both currents lag their code by {tau}, and d1 takes a step of {shift} at 47 us
.param unit=10n w0=1 w1=2 w2=4 w3=8 w4=16 swap=0 tau=50n shift=0
.param t0=40u tc=2u tr=10n
.csparam start = {t0}
.csparam slot = {tc}
vt0 b0 0 pwl(0 0 {t0+tc} 0 {t0+tc+tr} 1 {t0+2*tc} 1 {t0+2*tc+tr} 0 {t0+5*tc} 0 {t0+5*tc+tr} 1 {t0+6*tc} 1 {t0+6*tc+tr} 0)
vt1 b1 0 pwl(0 0 {t0+2*tc} 0 {t0+2*tc+tr} 1 {t0+3*tc} 1 {t0+3*tc+tr} 0 {t0+5*tc} 0 {t0+5*tc+tr} 1 {t0+6*tc} 1 {t0+6*tc+tr} 0)
vt2 b2 0 pwl(0 0 {t0+3*tc} 0 {t0+3*tc+tr} 1 {t0+4*tc} 1 {t0+4*tc+tr} 0 {t0+5*tc} 0 {t0+5*tc+tr} 1 {t0+6*tc} 1 {t0+6*tc+tr} 0)
vt3 b3 0 pwl(0 0 {t0+4*tc} 0 {t0+4*tc+tr} 1 {t0+6*tc} 1 {t0+6*tc+tr} 0)
vt4 b4 0 pwl(0 0 {t0+6*tc} 0 {t0+6*tc+tr} 1 {t0+7*tc} 1 {t0+7*tc+tr} 0)

* units on each side, as voltages
bx2 x2 0 v = w0*abs(swap - v(b0)) + w1*abs(swap - v(b1)) + w2*abs(swap - v(b2)) + w3*abs(swap - v(b3)) + w4*abs(swap - v(b4))
bx1 x1 0 v = w0*abs(1 - swap - v(b0)) + w1*abs(1 - swap - v(b1)) + w2*abs(1 - swap - v(b2)) + w3*abs(1 - swap - v(b3)) + w4*abs(1 - swap - v(b4))
rlag2 x2 y2 1k
clag2 y2 0 {tau/1k}
rlag1 x1 y1 1k
clag1 y1 0 {tau/1k}

bd2 0 d2 i = unit*v(y2)
bd1 0 d1 i = unit*v(y1) + shift*u(time - 47e-6)
vd1 d1 0 0
vd2 d2 0 0
