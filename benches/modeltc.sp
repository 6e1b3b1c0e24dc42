dryref closed loop over temperature at a frozen code, for the model comparison
.include circuits/dryref.sp
.options method=gear reltol=1e-4 itl1=1000 itl4=200 chgtol=1e-16
.param code=16

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcal cals 0 0
rcal cals cal 1k

* trim bits at dvdd's level, through the same source impedance as in the tc bench
vt4 t4s 0 {dvdd*floor(code/16)}
vt3 t3s 0 {dvdd*(floor(code/8) - 2*floor(code/16))}
vt2 t2s 0 {dvdd*(floor(code/4) - 2*floor(code/8))}
vt1 t1s 0 {dvdd*(floor(code/2) - 2*floor(code/4))}
vt0 t0s 0 {dvdd*(code - 2*floor(code/2))}
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k
ct4 trim4 0 10p
ct3 trim3 0 10p
ct2 trim2 0 10p
ct1 trim1 0 10p
ct0 trim0 0 10p
vclk clk 0 0
xdut avdd dvdd 0 vref clk cal trim4 trim3 trim2 trim1 trim0 cmp ready dryref
xcload vref 0 cap_cmim w=57.7u l=57.7u

.control
* swept from the hot end with the first gmin that gives every point between 1.1 and 1.35 V,
* as in the tc bench: the core also has a zero-current solution, and ngspice's own stepping
* fails on this circuit at random
let op_good = 0
foreach g 1e-12 1e-14 1e-13 1e-11
  if op_good eq 0
    option gmin = $g
    dc temp 85 -40 -5
    if length(v(vref)) ge 26
      if vecmin(v(vref)) ge 1.1 and vecmax(v(vref)) le 1.35
        let op_good = 1
        set gmin_used = $g
      end
    end
  end
end
if op_good eq 0
  echo "error: the closed-loop temperature sweep did not converge"
  quit 1
end

* columns: temperature, vref, amplifier input, vbg, e1, e2, c1, c2
let vin = v(xdut.xbody.inp) - v(xdut.xbody.inn)
let vbg = v(xdut.xbody.vbg)
let e1 = v(xdut.xbody.e1)
let e2 = v(xdut.xbody.e2)
let c1 = v(xdut.xbody.c1)
let c2 = v(xdut.xbody.c2)
set wr_singlescale
wrdata modeltc_loop.txt v(vref) vin vbg e1 e2 c1 c2
echo "gmin_used = $gmin_used"
.endc
.end
