trim measurement, known trip points
* the bits count as in benches/trim.sp; trip(code) = 0.78 mV per code about 15.5, plus {bump} mV
* on code 0 (low=1) or code 31 (low=0); inn reaches its value through a lag of {tau}
.param bump=0.03 low=1 tau=0.1u
.param t0=40u tc=8u tr=10n
vt0 trim0 0 pulse(0 1.2 {t0+tc} {tr} {tr} {tc-tr} {2*tc})
vt1 trim1 0 pulse(0 1.2 {t0+2*tc} {tr} {tr} {2*tc-tr} {4*tc})
vt2 trim2 0 pulse(0 1.2 {t0+4*tc} {tr} {tr} {4*tc-tr} {8*tc})
vt3 trim3 0 pulse(0 1.2 {t0+8*tc} {tr} {tr} {8*tc-tr} {16*tc})
vt4 trim4 0 pulse(0 1.2 {t0+16*tc} {tr} {tr} {16*tc-tr} {32*tc})
bcode code 0 v = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4))/1.2
bref vref 0 v = 1.22 - 2.86e-3*(v(code) - 15.5)
xdut code probes
.subckt probes code
xbody code body
.ends
.subckt body code
vinp inp 0 2.3
bideal ideal 0 v = 2.3 - 1e-3*(0.78*(v(code) - 15.5) - bump*low*(v(code) < 0.5) + bump*(1 - low)*(v(code) > 30.5))
rlag ideal inn 1k
clag inn 0 {tau/1k}
.ends
