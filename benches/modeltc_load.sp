dryref_load alone over temperature, for the model's rl1, rl2, ra and rb
.include circuits/dryref.sp
.options method=gear reltol=1e-4
* the loads carry their closed-loop currents, 10 uA from inp and 1 uA from inn, with the
* cascodes and replica sinks off; vref is held at its level and the divider alone loads vbg
xload avdd c1 c2 vcas inp inn vref vbg nbias calh call 0 dryref_load
vavdd avdd 0 {vdd}
vc1 c1 0 0
vc2 c2 0 0
vvcas vcas 0 0
vnbias nbias 0 0
vcalh calh 0 0
vcall call 0 {vdd}
iinp inp 0 10u
iinn inn 0 1u
vvref vref 0 1.22

.control
dc temp 85 -40 -5
let rl1 = (v(xload.vtop) - v(inp)) / 10e-6
let rl2 = (v(xload.vtop) - v(inn)) / 1e-6
let ra = (v(vref) - v(vbg)) / (-i(vvref))
let rb = v(vbg) / (-i(vvref))
set wr_singlescale
wrdata modeltc_load.txt rl1 rl2 ra rb
.endc
.end
