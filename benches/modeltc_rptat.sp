dryref_rptat alone over temperature, for the model's r1 and r2
.include circuits/dryref.sp
.options method=gear reltol=1e-4
* closed-loop currents: 1 uA from e2 through r1, and 10 uA more from e1, so r2 carries 11 uA
xrptat e2 e1 0 dryref_rptat
ie2 0 e2 1u
ie1 0 e1 10u

.control
dc temp 85 -40 -5
let r1 = (v(e2) - v(e1)) / 1e-6
let r2 = v(e1) / 11e-6
set wr_singlescale
wrdata modeltc_rptat.txt r1 r2
.endc
.end
