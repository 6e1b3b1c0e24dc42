* dryref
.subckt dryref avdd dvdd vss vref clk cal trim4 trim3 trim2 trim1 trim0 cmp ready
xbody avdd dvdd vss vref vref clk cal trim4 trim3 trim2 trim1 trim0 cmp ready dryref_body
.ends dryref

* the amplifier's drive to vref has a port of its own, so that the loop bench can open the
* loop there; dryref joins the two
.subckt dryref_body avdd dvdd vss vref vdrive clk cal trim4 trim3 trim2 trim1 trim0 cmp ready
xqpair c1 c2 vbg e1 e2 vss dryref_qpair
xrptat e2 e1 vss dryref_rptat
xload avdd c1 c2 vcas inp inn vref vbg nbias calh call vss dryref_load
xinpair g1 g2 d1 d2 s1 s2 vss dryref_inpair
xamp avdd inp inn g1 g2 d1 d2 s1 s2 nbias calh call out vdrive vss dryref_amp
xdac avdd pbias t4h t3h t2h t1h t0h t4l t3l t2l t1l t0l d1 d2 dryref_dac
xbias avdd kick nbias pbias vcas readya vss dryref_bias
xstartup avdd nbias vref d2 calh call kick vss dryref_startup

* decision and ready latches into dvdd
xlatch_cmp avdd dvdd out calh clk cmp vss dryref_latch
xlatch_ready avdd dvdd readya avdd clk ready vss dryref_latch

* level shifters for cal and the trim bits
xls_cal avdd dvdd cal calh call vss dryref_lsup
xls_t4 avdd dvdd trim4 t4h t4l vss dryref_lsup
xls_t3 avdd dvdd trim3 t3h t3l vss dryref_lsup
xls_t2 avdd dvdd trim2 t2h t2l vss dryref_lsup
xls_t1 avdd dvdd trim1 t1h t1l vss dryref_lsup
xls_t0 avdd dvdd trim0 t0h t0l vss dryref_lsup

* estimated wire loads
xw_vref vref vss cparasitic c=40f
xw_inp inp vss cparasitic c=15f
xw_inn inn vss cparasitic c=15f
xw_out out vss cparasitic c=15f
xw_nbias nbias vss cparasitic c=50f
xw_pbias pbias vss cparasitic c=50f
xw_vcas vcas vss cparasitic c=20f
xw_calh calh vss cparasitic c=30f
xw_call call vss cparasitic c=30f
.ends dryref_body
