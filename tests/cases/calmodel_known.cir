calmodel measurement, known codes
* the bits and cal follow benches/calmodel.sp. calibrating, out is high for every code under
* {trip}; in the closed loop vref is 1.2234 V at code 16 and falls 0.8 mV a code, and the
* amplifier input rises 0.5 mV a code through zero at {null}, reached through a lag of {tau}
.param trip=19.5 null=11.5 tau=0.1u
.param t0=40u tc=5u t1=260u tl=8u tr=10n
vavdd avdd 0 3.3
vcal cal 0 pwl(0 1.2 {t0+32*tc} 1.2 {t0+32*tc+tr} 0)
vc4 t4c 0 pulse(0 1.2 {t0+16*tc} {tr} {tr} {16*tc-tr} {32*tc} 1)
vc3 t3c 0 pulse(0 1.2 {t0+8*tc} {tr} {tr} {8*tc-tr} {16*tc} 2)
vc2 t2c 0 pulse(0 1.2 {t0+4*tc} {tr} {tr} {4*tc-tr} {8*tc} 4)
vc1 t1c 0 pulse(0 1.2 {t0+2*tc} {tr} {tr} {2*tc-tr} {4*tc} 8)
vc0 t0c 0 pulse(0 1.2 {t0+tc} {tr} {tr} {tc-tr} {2*tc} 16)
vl4 trim4 t4c pulse(0 1.2 {t1+16*tl} {tr} {tr} {16*tl-tr} {32*tl} 1)
vl3 trim3 t3c pulse(0 1.2 {t1+8*tl} {tr} {tr} {8*tl-tr} {16*tl} 2)
vl2 trim2 t2c pulse(0 1.2 {t1+4*tl} {tr} {tr} {4*tl-tr} {8*tl} 4)
vl1 trim1 t1c pulse(0 1.2 {t1+2*tl} {tr} {tr} {2*tl-tr} {4*tl} 8)
vl0 trim0 t0c pulse(0 1.2 {t1+tl} {tr} {tr} {tl-tr} {2*tl} 16)
bcode code 0 v = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4))/1.2
bon calon 0 v = v(cal)/1.2
bref vref 0 v = (1 - v(calon))*(1.2234 - 0.8e-3*(v(code) - 16))
xdut code calon probes
.subckt probes code calon
xbody code calon body
.ends
.subckt body code calon
bout out 0 v = 3.3*v(calon)*(v(code) < {trip})
vinp inp 0 2.3
bideal ideal 0 v = 2.3 - (1 - v(calon))*0.5e-3*(v(code) - {null})
rlag ideal inn 1k
clag inn 0 {tau/1k}
.ends
