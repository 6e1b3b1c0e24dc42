settle measurement, known waveforms
* vref rings outside 1 mV until {tout}, done rises at {tdone}; vce peaks {pk1} and {pk2} in the core,
* {pk3} less 0.1 V on the bias block's xq2 group and {pk4} on its xq3; code 19; 30 uA
.param tout=150u tdone=120u pk1=1.3 pk2=1.4 pk3=1.3 pk4=1.2
vdvdd dvdd 0 1.2
vavdd avdd 0 3.3
rload avdd 0 110k
vref vref 0 pwl(0 0 {tout-20u} 1.23 {tout-10u} 1.215 {tout} 1.2189 {tout+1u} 1.2195 400u 1.2200)
vdone done 0 pwl(0 0 {tdone} 0 {tdone+10n} 1.2)
vt4 trim4 0 1.2
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 1.2
vt0 trim0 0 1.2
xdut probes
.subckt probes
xbody body
.ends
.subckt body
vc1 c1 0 pwl(0 0 50u {pk1} 60u 1.0)
ve1 e1 0 0
vc2 c2 0 pwl(0 0 70u {pk2} 80u 1.0)
ve2 e2 0 0
vinp inp 0 2.3
xbias bias
.ends
.subckt bias
vbase base 0 0.7
vqc qc 0 pwl(0 1.2 90u {pk3} 95u 1.2)
vemit emit 0 0.1
vqc3 qc3 0 pwl(0 1.1 100u {pk4} 105u 1.1)
.ends
.control
tran 100n 400u
let t_stop = 400e-6
let t_ref = 0
set settle_name = settle_us
.endc
