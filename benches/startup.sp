dryref start-up, 1 ms avdd ramp after dvdd
.include circuits/dryref.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/dryref_cal_logic.inc
.options klu method=gear reltol=1e-4 itl4=200 chgtol=1e-16

* dvdd first, then avdd over 1 ms
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
vavdd avdd 0 pwl(0 0 10u 0 1010u {vdd})

* clock and reset through 1 kohm; the clock has 1 ns edges, as a clock buffer gives (with 10 ns
* edges, the latches and the logic took 15% more iterations at each edge)
vclk clks 0 pulse(0 {dvdd} 0 1n 1n 4.999u 10u)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 20u 0 20.01u {dvdd})
rrst rsts rst_n 1k

xdut avdd dvdd 0 vref clk cal trim4 trim3 trim2 trim1 trim0 cmp ready dryref
xlogic dvdd 0 clk rst_n ready cmp cal trim4 trim3 trim2 trim1 trim0 done dryref_cal_logic

* adc and synthesiser buffers
xcload vref 0 cap_cmim w=57.7u l=57.7u

.control
save v(vref) v(avdd) v(done) v(dvdd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vavdd) v(xdut.xbody.c1) v(xdut.xbody.e1) v(xdut.xbody.c2) v(xdut.xbody.e2) v(xdut.xbody.inp)
save v(xdut.xbody.xbias.base) v(xdut.xbody.xbias.qc) v(xdut.xbody.xbias.emit) v(xdut.xbody.xbias.qc3)
* benches/retry.tcl sets the step limit and the charge tolerance from its list, and runs the
* deck again with the next pair when ngspice stalls in an npn13g2
set max_step = 500n
tran 100n 1060u 0 $max_step
let t_stop = 1060e-6
let t_ref = 1010u
set settle_name = startup_us
.endc
.include benches/settle.inc
.end
