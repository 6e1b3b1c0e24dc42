dryref supply rejection at mid code
.include circuits/dryref.sp
.options method=gear reltol=1e-4 itl1=1000

* closed loop, code 16, clock parked
vavdd avdd 0 dc {vdd} ac 1
vdvdd dvdd 0 {dvdd}
vcal cals 0 0
rcal cals cal 1k
vt4 t4s 0 {dvdd}
rt4 t4s trim4 1k
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vclk clk 0 0
xdut avdd dvdd 0 vref clk cal trim4 trim3 trim2 trim1 trim0 cmp ready dryref
xcload vref 0 cap_cmim w=57.7u l=57.7u
.nodeset v(vref)=1.22

.control
* ngspice's own gmin and source stepping fail on this circuit at random; the first of a few
* gmin values that converges also serves the ac analysis
let op_good = 0
foreach g 1e-14 1e-12 1e-13 1e-11
  if op_good eq 0
    option gmin = $g
    op
    if length(v(vref)) gt 0
      if v(vref) ge 1.1 and v(vref) le 1.35
        let op_good = 1
        set gmin_used = $g
      end
    end
  end
end
if op_good eq 0
  echo "error: the closed-loop operating point did not converge"
  quit 1
end
echo "vref_op_v = $&v(vref)"
ac dec 20 100 10meg
let rejection = -db(v(vref))
meas ac psrr_db find rejection at=10k
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_100k_db find rejection at=100k
.endc
.end
