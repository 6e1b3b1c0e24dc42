dryref loop gain at the amplifier's drive to vref
.include circuits/dryref.sp
.options method=gear reltol=1e-4 itl1=1000
.param vzac=1 izac=0

* closed loop, code 16, clock parked, logic inputs through 1 kohm
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcal cals 0 0
rcal cals cal 1k
vt4 t4s 0 {dvdd}
rt4 t4s trim4 1k
vt3 t3s 0 0
rt3 t3s trim3 1k
vt2 t2s 0 0
rt2 t2s trim2 1k
vt1 t1s 0 0
rt1 t1s trim1 1k
vt0 t0s 0 0
rt0 t0s trim0 1k
vclk clks 0 0
rclk clks clk 1k
xbody avdd dvdd 0 vref vdrive clk cal trim4 trim3 trim2 trim1 trim0 cmp ready dryref_body
xcload vref 0 cap_cmim w=57.7u l=57.7u
.nodeset v(vref)=1.22

* probe: voltage injection in vz, current injection in iz
vz vref vdrive dc 0 ac {vzac}
iz 0 vdrive dc 0 ac {izac}

.control
* below a gmin of 1e-10, ngspice's gmin and source stepping fail on this circuit at random
* (every value from 1e-14 to 1e-11 failed at slow_cold), and a failed attempt voids the run.
* 1e-10 lifts vref by 15 to 24 mV, through the na currents of the array units; the margins
* moved by under 2 degrees and 0.2 db against runs at 1e-12
let op_good = 0
set gmin_used = 1e-10
option gmin = $gmin_used
op
if length(v(vref)) gt 0
  if v(vref) ge 1.1 and v(vref) le 1.35
    let op_good = 1
  end
end
if op_good eq 0
  echo "error: the closed-loop operating point did not converge"
  quit 1
end
let vref_op_v = v(vref)
echo "vref_op_v = $&vref_op_v"
* a nan from a failed operating point fails both comparisons
if not (vref_op_v ge 1.15 and vref_op_v le 1.3)
  echo "error: the operating point is off, vref at $&vref_op_v V"
  quit 1
end
.endc
.include benches/loopgain.inc
.end
