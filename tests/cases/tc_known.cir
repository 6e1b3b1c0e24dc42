tc measurement, known temperature curve
* the comparator is high for every code under {trip}, so the search ends at 19 at the default
* vref peaks at 20 C: 1.22 - 1e-6*(t - 20)^2, a box of 27.71 ppm/C; vce peaks at 85 C on c1, 1.285 V,
* unless bias_slope lifts the bias block's xq2 group over it
* broken=1 makes vref nan at -40 C, as a failed analysis leaves it
.param code=16 calon=1 search=1 tr=10n broken=0 bias_slope=0 trip=19.4
bbad bad 0 v = ln(1 - 2*broken*(temper < -30))
rbad bad 0 1k
vavdd avdd 0 3.3
vdvdd dvdd 0 1.2
vt4 trim4 0 {1.2*(1-search)*floor(code/16)}
vt3 trim3 0 {1.2*(1-search)*(floor(code/8) - 2*floor(code/16))}
vt2 trim2 0 {1.2*(1-search)*(floor(code/4) - 2*floor(code/8))}
vt1 trim1 0 {1.2*(1-search)*(floor(code/2) - 2*floor(code/4))}
vt0 trim0 0 {1.2*(1-search)*(code - 2*floor(code/2))}
bref vref 0 v = 1.22 - 1e-6*(temper - 20)*(temper - 20) + 1e-30*v(bad)
xdut trim4 trim3 trim2 trim1 trim0 probes
.subckt probes trim4 trim3 trim2 trim1 trim0
xbody trim4 trim3 trim2 trim1 trim0 body
.ends
.subckt body trim4 trim3 trim2 trim1 trim0
bout out 0 v = 3.3*((v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4))/1.2 < trip)
bc1 c1 0 v = 1.2 + 1e-3*temper
ve1 e1 0 0
vc2 c2 0 1.25
ve2 e2 0 0
vvbg vbg 0 1.04
xbias bias
.ends
.subckt bias
vbase base 0 0.7
bqc qc 0 v = 1.1 + {bias_slope}*temper
vemit emit 0 0.1
vqc3 qc3 0 1.0
.ends
