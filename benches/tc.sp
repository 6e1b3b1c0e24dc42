dryref temperature coefficient, trim frozen at the 27 C code
.include circuits/dryref.sp
.options method=gear reltol=1e-4 itl1=1000 itl4=200 chgtol=1e-16
.param code=16 calon=1 search=1 tr=10n

* supplies: dc for the closed loop, a 2 us ramp for the calibration-state transient, which
* starts from rest at 27 C. benches/retry.tcl takes its step limit from a list, because the bias
* block's xq3 can stall ngspice during the ramp at one limit and not at another; over a 20 us
* ramp, slow_cold stalled at every limit from 200 to 20 ns and ran at 10 ns, and over 2 us it
* runs at the first
vavdd avdd 0 dc {vdd} pwl(0 0 2u {vdd})
vdvdd dvdd 0 dc {dvdd} pwl(0 0 2u {dvdd})
vcal cals 0 {dvdd*calon}
rcal cals cal 1k

* trim bits: with search=1 they start at 0 and the control block sets each trial code of the
* search; with search=0 they hold code. 1k and 10 pF make each step of the sources an edge of
* 10 ns time constant, which ngspice follows (in calmodel, a bare step stalled the bias block's
* xq3)
vt4 t4s 0 {dvdd*(1-search)*floor(code/16)}
vt3 t3s 0 {dvdd*(1-search)*(floor(code/8) - 2*floor(code/16))}
vt2 t2s 0 {dvdd*(1-search)*(floor(code/4) - 2*floor(code/8))}
vt1 t1s 0 {dvdd*(1-search)*(floor(code/2) - 2*floor(code/4))}
vt0 t0s 0 {dvdd*(1-search)*(code - 2*floor(code/2))}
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

* breakpoints at each pause of the calibrating transient and 10 ns after it, so that the first
* steps after a code change stay short whatever the step limit
vmark mark 0 pwl(0 0 40u 0 40.01u 0 50u 0 50.01u 0 60u 0 60.01u 0 70u 0 70.01u 0 80u 0 80.01u 0 90.1u 0)
rmark mark 0 1k
xdut avdd dvdd 0 vref clk cal trim4 trim3 trim2 trim1 trim0 cmp ready dryref
xcload vref 0 cap_cmim w=57.7u l=57.7u
* the closed loop's sweep starts from the loop's own levels: without nodesets its first point
* spent minutes in gmin stepping at fast_hot and at slow_cold with avdd at 3.6 V, and with vref
* alone at slow_cold, where the sweep follows the calibrating transient
.nodeset v(vref)=1.22 v(xdut.xbody.vbg)=1.03 v(xdut.xbody.c1)=1.26 v(xdut.xbody.c2)=1.26
+ v(xdut.xbody.e1)=0.45 v(xdut.xbody.e2)=0.51 v(xdut.xbody.inp)={vdd-0.95}
+ v(xdut.xbody.inn)={vdd-0.95} v(xdut.xbody.out)=1.22

.control
* every npn13g2: the core arrays (dummies sit at 0 V), the bias block's xq1 diode, xq2a to xq2h and xq3
define higher(a, b) (a gt b)*a + (a le b)*b
* results live in the constant plot, which every later analysis can read
let code = 0
let vce = 0
let vce_max_v = 0
let vbg_v = 0
let vref27 = 0
let highest = 0
let lowest = 0
let vref_hot_v = 0
let vref_cold_v = 0
let op_good = 0

* calibrating at 27 C: a successive approximation, msb first, as the logic makes it, in one
* transient from rest; the run pauses at the end of each trial code, the comparator is read,
* and the next code is set on the trim sources (10 us a code from 40 us, the logic's clock
* period). an operating point in this state, with 612 npn13g2 at zero bias and the comparator
* near its trip, often fails to converge, and a transient from rest never needs one
* benches/retry.tcl sets the step limit, and runs the deck again with another when ngspice
* stalls in the bias block's xq3 during the ramp
option temp = 27
compose pauses values 40e-6 50e-6 60e-6 70e-6 80e-6 90e-6
let trial = 16
let bit = 16
set max_step = 50n
let t_stop = pauses[0]
stop when time > $&t_stop
tran 20n 90.1u 0 $max_step uic
let p = 0
while p lt 6
  let t_pause = pauses[p]
  let t_now = time[length(time) - 1]
  if t_now lt t_pause
    echo "error: the calibration-state transient stopped at $&t_now s"
    quit 1
  end
  let t_read = t_pause - 0.1e-6
  let dvdd_here = 1e9
  meas tran dvdd_here find v(dvdd) at=$&t_read
  if dvdd_here gt 1e8
    echo "error: dvdd was not read at $&t_read s"
    quit 1
  end

  * the bit stays while the comparator is high
  if p ge 1
    let out_here = 1e9
    let avdd_here = 1e9
    meas tran out_here find v(xdut.xbody.out) at=$&t_read
    meas tran avdd_here find v(avdd) at=$&t_read
    if out_here gt 1e8 or avdd_here gt 1e8
      echo "error: the comparator was not read at code $&trial"
      quit 1
    end
    if out_here gt avdd_here/2
      let code = trial
    end
    let bit = floor(bit/2)
    let trial = code + bit
  end

  * the next trial code on the trim sources, at dvdd's level
  if p lt 5
    let b4 = dvdd_here*floor(trial/16)
    let b3 = dvdd_here*(floor(trial/8) - 2*floor(trial/16))
    let b2 = dvdd_here*(floor(trial/4) - 2*floor(trial/8))
    let b1 = dvdd_here*(floor(trial/2) - 2*floor(trial/4))
    let b0 = dvdd_here*(trial - 2*floor(trial/2))
    alter vt4 dc = $&b4
    alter vt3 dc = $&b3
    alter vt2 dc = $&b2
    alter vt1 dc = $&b1
    alter vt0 dc = $&b0
    delete all
    if p lt 4
      let t_stop = pauses[p + 1]
      stop when time > $&t_stop
    end
    resume
  end
  let p = p + 1
end

echo "code = $&code"
let settled = time ge 30e-6
let vce = vecmax(settled*(v(xdut.xbody.c1) - v(xdut.xbody.e1)))
let vce = higher(vce, vecmax(settled*(v(xdut.xbody.c2) - v(xdut.xbody.e2))))
let vce = higher(vce, vecmax(settled*v(xdut.xbody.xbias.base)))
let vce = higher(vce, vecmax(settled*(v(xdut.xbody.xbias.qc) - v(xdut.xbody.xbias.emit))))
let vce = higher(vce, vecmax(settled*v(xdut.xbody.xbias.qc3)))
let vce_max_v = higher(vce, vce_max_v)

* the calibration state is read at 27 C only: operating points there at -40 and 85 C took
* more than 30 minutes or failed at slow_cold with avdd at 3.6 V, and a transient from rest at
* -40 C stalled in an npn13g2; the cal bench reads it at the corner temperatures
alterparam search = 0
alterparam code = $&code

* closed loop, frozen code, swept from the hot end, where the loop starts most easily; ngspice's
* own gmin and source stepping fail on this circuit at random, and an operating point can land
* in the core's zero-current state, so the sweep takes the first of a few gmin values that gives
* every point with vref between 1.1 and 1.35 V. a gmin that stalls is never left for the next,
* so 1e-14 comes first: at 1e-12 the first point at slow_cold spent over 15 minutes in gmin
* stepping, where 1e-14 gave the whole sweep in under a minute at every corner
alterparam calon = 0
reset
let op_good = 0
foreach g 1e-14 1e-13 1e-12 1e-11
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
let vbg_v = 1e9
let vref27 = 1e9
meas dc vbg_v find v(xdut.xbody.vbg) at=27
meas dc vref27 find v(vref) at=27
if vbg_v gt 1e8 or vref27 gt 1e8
  echo "error: the sweep was not read at 27 C"
  quit 1
end
echo "vbg_v = $&vbg_v"
wrdata tc_curve.txt v(vref)
let highest = vecmax(v(vref))
let lowest = vecmin(v(vref))
if not (lowest ge -1 and highest le 10)
  echo "error: the temperature sweep gave no number"
  quit 1
end
let vref_hot_v = v(vref)[0]
let vref_cold_v = v(vref)[length(v(vref)) - 1]
let vce = vecmax(v(xdut.xbody.c1) - v(xdut.xbody.e1))
let vce = higher(vce, vecmax(v(xdut.xbody.c2) - v(xdut.xbody.e2)))
let vce = higher(vce, vecmax(v(xdut.xbody.xbias.base)))
let vce = higher(vce, vecmax(v(xdut.xbody.xbias.qc) - v(xdut.xbody.xbias.emit)))
let vce = higher(vce, vecmax(v(xdut.xbody.xbias.qc3)))
let tc_ppm = (highest - lowest)/vref27/125*1e6
let vce_max_v = higher(vce, vce_max_v)
echo "vref27_v = $&vref27"
echo "vref_cold_v = $&vref_cold_v"
echo "vref_hot_v = $&vref_hot_v"
echo "tc_ppm = $&tc_ppm"
echo "vce_max_v = $&vce_max_v"
.endc
.end
