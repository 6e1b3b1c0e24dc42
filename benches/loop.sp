dryref loop gain at the amplifier's drive to vref
.include circuits/dryref.sp
* itl4 and chgtol serve the seeding transient of benches/retry.tcl, as in the cal bench
* KLU for the operating point and the ac sweeps: at tt and fast_hot they took a third to a half
* less time than with the sparse solver, with the same figures; benches/retry.tcl runs a seeded
* operating point with the sparse solver, because KLU refuses a nodeset on some nodes
.options klu method=gear reltol=1e-4 itl1=1000 itl4=200 chgtol=1e-16
.param vzac=1 izac=0

* closed loop, code 16, clock parked, logic inputs through 1 kohm
* the supplies, cal and trim4 follow their pwl in the seeding transient of benches/retry.tcl only
vavdd avdd 0 dc {vdd} pwl(0 0 2u {vdd})
vdvdd dvdd 0 dc {dvdd} pwl(0 0 2u {dvdd})
* the seeding transient holds cal high through the ramp, so that the core starts at the full
* supply, as it does after a calibration; with the core starting on the ramp, the seed stalled
* in the npn arrays at -40 c at every step limit
vcal cals 0 dc 0 pwl(0 0 2u {dvdd} 12u {dvdd} 12.01u 0)
rcal cals cal 1k
vt4 t4s 0 dc {dvdd} pwl(0 0 2u {dvdd})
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
* in a seeded run this line comes after the seed's nodesets, so vref starts at 1.22 V there too
.nodeset v(vref)=1.22

* probe: voltage injection in vz, current injection in iz
vz vref vdrive dc 0 ac {vzac}
iz 0 vdrive dc 0 ac {izac}

.control
* the operating point is taken at a gmin of 1e-14: at the default 1e-12 and without the nodeset
* on vref, psrr's was still stepping gmin after 25 minutes at fast_mos_slow_passives, and with
* both it converged there within a minute.
* where it fails from ngspice's own start, as it did at -40 c at random for every gmin from
* 1e-14 to 1e-10, benches/retry.tcl runs the deck again at 1e-12 (-gmin), and then from the
* nodesets of a transient from rest (-seed)
set gmin_used = 1e-14
option gmin = $gmin_used
let op_good = 0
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
