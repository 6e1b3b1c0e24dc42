bias and startup, 1 ms avdd ramp
xbias avdd kick nbias pbias vcas ready 0 dryref_bias
xstart avdd nbias vref x calh call kick 0 dryref_startup
vdd avdd 0 pwl(0 0 1m {vdd})

* core kick held off
vcalh calh 0 pwl(0 0 1m {vdd})
vcall call 0 0
vx x 0 pwl(0 0 1m {vdd})
rref vref 0 350k

* unit loads
xsink sd nbias 0 0 sg13_hv_nmos w=1u l=4u
vsink sd 0 1
xunit ud pbias avdd avdd sg13_hv_pmos w=1u l=8u
vunit ud 0 1
xwn nbias 0 cap_cmim w=5.8u l=5.8u
xwp pbias avdd cap_cmim w=5.8u l=5.8u
xgn1 0 nbias 0 0 sg13_hv_nmos w=30u l=4u ng=30
xgp1 avdd pbias avdd avdd sg13_hv_pmos w=31u l=8u ng=31

.options method=gear reltol=1e-4
.control
tran 1u 1.3m 0 0.2u
meas tran vfinal find v(avdd) at=1.29m
meas tran isink find i(vsink) at=1.29m
meas tran iunit find i(vunit) at=1.29m
meas tran isink50 find i(vsink) at=1.05m
meas tran iunit50 find i(vunit) at=1.05m
meas tran tready when v(ready)=1.5 rise=1
meas tran ready_avdd_v find v(avdd) when v(ready)=1.5 rise=1
meas tran t1 when v(avdd)=1.0 rise=1
meas tran t2 when v(avdd)=2.4 rise=1
meas tran ready_max_below max v(ready) from=$&t1 to=$&t2
meas tran ready_end find v(ready) at=1.29m
let r1 = isink50/isink
let r2 = iunit50/iunit
let start_ok_ramp = (r1 gt 0.9)*(r1 lt 1.1)*(r2 gt 0.9)*(r2 lt 1.1)
let ibias_ramp_ua = abs(isink)*1e6
let ready_low_max_v = ready_max_below
echo "ibias_ramp_ua = $&ibias_ramp_ua"
echo "ready_avdd_v = $&ready_avdd_v"
echo "ready_low_max_v = $&ready_low_max_v"
echo "ready_end_v = $&ready_end"
echo "start_ok_ramp = $&start_ok_ramp"
.endc
.end
