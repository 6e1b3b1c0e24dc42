dryref supply rejection at mid code
.include circuits/dryref.sp
* itl4 and chgtol serve the seeding transient of benches/retry.tcl, as in the cal bench
* KLU for the operating point and the ac sweep: the runs took 15 to 60% less time than with the
* sparse solver at the three corners, with the same figures; benches/retry.tcl runs a seeded
* operating point with the sparse solver, because KLU refuses a nodeset on some nodes
.options klu method=gear reltol=1e-4 itl1=1000 itl4=200 chgtol=1e-16

* closed loop, code 16, clock parked
* the supplies, cal and trim4 follow their pwl in the seeding transient of benches/retry.tcl only
vavdd avdd 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
vdvdd dvdd 0 dc {dvdd} pwl(0 0 10u {dvdd})
* the seeding transient holds cal high through the ramp, so that the core starts at the full
* supply, as it does after a calibration; with the core starting on the ramp, the seed stalled
* in the npn arrays at -40 c at every step limit
vcal cals 0 dc 0 pwl(0 0 10u {dvdd} 20u {dvdd} 20.01u 0)
rcal cals cal 1k
vt4 t4s 0 dc {dvdd} pwl(0 0 10u {dvdd})
rt4 t4s trim4 1k
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vclk clk 0 0
xdut avdd dvdd 0 vref clk cal trim4 trim3 trim2 trim1 trim0 cmp ready dryref
xcload vref 0 cap_cmim w=57.7u l=57.7u
* the operating point starts from the loop's own levels, as in tc: with vref alone it failed from
* ngspice's own start at tt. in a seeded run these lines come after the seed's nodesets and
* replace them on these nodes
.nodeset v(vref)=1.22 v(xdut.xbody.vbg)=1.03 v(xdut.xbody.c1)=1.26 v(xdut.xbody.c2)=1.26
+ v(xdut.xbody.e1)=0.45 v(xdut.xbody.e2)=0.51 v(xdut.xbody.inp)={vdd-0.95}
+ v(xdut.xbody.inn)={vdd-0.95} v(xdut.xbody.out)=1.22

.control
* the operating point is taken at a gmin of 1e-15; where it fails from ngspice's own start,
* benches/retry.tcl runs the deck again at 1e-12 (-gmin), and then from the nodesets of a
* transient from rest (-seed), as in the loop bench
set gmin_used = 1e-15
option gmin = $gmin_used
* a failed operating point leaves no vector vref, and the test on its length is then false
let op_good = 0
op
if length(v(vref)) gt 0
  let op_good = 1
end
if op_good eq 0
  echo "error: the closed-loop operating point did not converge"
  quit 1
end
if not (v(vref) ge 1.15 and v(vref) le 1.3)
  echo "error: the operating point is off, vref at $&v(vref) V"
  quit 1
end
echo "vref_op_v = $&v(vref)"
ac dec 20 100 10meg
let rejection = -db(v(vref))
wrdata psrr_curve.txt rejection
meas ac psrr_db find rejection at=10k
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_100k_db find rejection at=100k
* benches/retry.tcl passes on only the lines 'name = value'
echo "psrr_db = $&psrr_db"
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_100k_db = $&psrr_100k_db"
.endc
.end
