calmodel measurement, known codes
* the trim sources and cal follow the control block of benches/calmodel.sp, bit 4 on a fixed
* 1.2 V as the bench's rides on the dvdd ramp. calibrating, out is high for every code under
* {trip}, and d2 - d1 rises {gain} a code through 90.6 mV at {trip}; in the closed loop vref is
* {vref16} at code 16 and falls 0.8 mV a code, and the amplifier input rises 0.5 mV a code
* through zero at {null}, reached through a lag of {tau}
.param trip=19.5 null=11.5 tau=0.1u gain=0.0779 vref16=1.2234
vavdd avdd 0 3.3
vdvdd dvdd 0 1.2
vcal cal 0 1.2
vt4 trim4 t4r 0
vt4r t4r 0 1.2
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
bcode code 0 v = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4))/1.2
bon calon 0 v = v(cal)/1.2
bref vref 0 v = (1 - v(calon))*({vref16} - 0.8e-3*(v(code) - 16))
xdut code calon probes
.subckt probes code calon
xbody code calon body
.ends
.subckt body code calon
bout out 0 v = 3.3*v(calon)*(v(code) < {trip})
vd1 d1 0 2.58
bd2 d2 0 v = 2.58 + 0.0906 + {gain}*(v(code) - {trip})
vinp inp 0 2.3
bideal ideal 0 v = 2.3 - (1 - v(calon))*0.5e-3*(v(code) - {null})
rlag ideal inn 1k
clag inn 0 {tau/1k}
.ends
