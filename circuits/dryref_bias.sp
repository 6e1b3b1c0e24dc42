* dryref_bias
.subckt dryref_bias avdd kick nbias pbias vcas ready vss

* ptat loop
xmp1 vcas kick avdd avdd sg13_hv_pmos w=8u l=16u          $ long l for mirror accuracy and supply rejection
xmp2 kick kick avdd avdd sg13_hv_pmos w=8u l=16u          $ same as xmp1
xmr vcas vcas src vss sg13_hv_nmos w=1u l=1u              $ cascode replica at half the unit density current
xrv1 src rv1 vss rppd w=0.5u l=500u                       $ lifts src to about 1.3 v
xrv2 rv1 rv2 vss rppd w=0.5u l=500u $ same as xrv1
xrv3 rv2 rv3 vss rppd w=0.5u l=500u $ same as xrv1
xrv4 rv3 rv4 vss rppd w=0.5u l=500u $ same as xrv1
xrv5 rv4 base vss rppd w=0.5u l=500u $ same as xrv1
xq1 base base vss vss npn13G2 $ one emitter
xq2a qc base emit vss npn13G2                           $ eight emitters against one
xq2b qc base emit vss npn13G2 $ same as xq2a
xq2c qc base emit vss npn13G2 $ same as xq2a
xq2d qc base emit vss npn13G2 $ same as xq2a
xq2e qc base emit vss npn13G2 $ same as xq2a
xq2f qc base emit vss npn13G2 $ same as xq2a
xq2g qc base emit vss npn13G2 $ same as xq2a
xq2h qc base emit vss npn13G2 $ same as xq2a
xmqc kick vcas qc vss sg13_hv_nmos w=4u l=1u             $ cascode holds vce near 1.2 v, under the npn rating and its avalanche
xrp emit vss vss rppd w=0.5u l=218u                       $ 114 kohm sets 0.5 ua per branch at 27 c

* nbias diode
xmp3a nbias kick avdd avdd sg13_hv_pmos w=8u l=16u         $ two loop devices give 1 ua
xmp3b nbias kick avdd avdd sg13_hv_pmos w=8u l=16u $ same as xmp3a
xmn1 nbias nbias vss vss sg13_hv_nmos w=1u l=4u           $ one unit sink at 1 ua

* vbe over resistor
xmp4 coll kick avdd avdd sg13_hv_pmos w=0.4u l=8u          $ about 50 na into q3
xq3 qc3 fol vss vss npn13G2 $ vbe across r2
xmq3c coll vcas qc3 vss sg13_hv_nmos w=4u l=1u            $ cascode keeps vce under vcas minus a vgs, 1.6 v at slow_cold without it
xcq3 qc3 vss cap_cmim w=10u l=10u                         $ slows qc3 at power-up; a run at -40 c stalled in xq3 without it
xmf pbias coll fol vss sg13_hv_nmos w=2u l=1u             $ follower, puts vbe across r2
xr2a fol r2a vss rppd w=0.5u l=500u                       $ 1.2 mohm in all, about 0.5 ua
xr2b r2a r2b vss rppd w=0.5u l=500u $ same as xr2a
xr2c r2b r2c vss rppd w=0.5u l=500u $ same as xr2a
xr2d r2c r2d vss rppd w=0.5u l=500u $ same as xr2a
xr2e r2d vss vss rppd w=0.5u l=310u $ trims r2 to 1.2 mohm
xc3 coll vss cap_cmim w=5u l=5u                           $ damps the follower loop

* ptat share of pbias
xmn2 pbias nbias vss vss sg13_hv_nmos w=1u l=9.6u         $ length set so that the trim step follows the pair over the corners

* pbias diode, 38 units
xmpb pbias pbias avdd avdd sg13_hv_pmos w=38u l=8u ng=38  $ 24 na per unit

* bias level check
xmq1 q pbias avdd avdd sg13_hv_pmos w=1u l=8u              $ flat threshold, 24 na
xmq2 q kick avdd avdd sg13_hv_pmos w=0.4u l=80u            $ holds q high while kick pulls
xmq3 q nbias vss vss sg13_hv_nmos w=0.5u l=36u            $ trips near 50 % of final at tt

* supply check, avdd/2 against src
xmd1 top top avdd avdd sg13_hv_pmos w=0.5u l=50u          $ equal diodes, own wells, exact halving
xmd2 half half top top sg13_hv_pmos w=0.5u l=50u $ same as xmd1
xmd3 low low half half sg13_hv_pmos w=0.5u l=50u $ same as xmd1
xmd4 vss vss low low sg13_hv_pmos w=0.5u l=50u $ same as xmd1
xmc0 tail nbias vss vss sg13_hv_nmos w=0.5u l=80u         $ about 20 na
xmc1 ok src tail vss sg13_hv_nmos w=2u l=2u $ pair, weak inversion at 10 na
xmc2 mir half tail vss sg13_hv_nmos w=2u l=2u $ matches xmc1
xmc3 mir mir avdd avdd sg13_hv_pmos w=1u l=4u $ mirror
xmc4 ok mir avdd avdd sg13_hv_pmos w=1u l=4u $ matches xmc3

* second stage, rail to rail for the gate below
xmc5 bad ok avdd avdd sg13_hv_pmos w=1u l=4u $ small, drives the nor
xmc6 bad nbias vss vss sg13_hv_nmos w=0.5u l=80u          $ about 20 na, only while avdd is low

* starved loop check, a fixed leak against a unit sink; both level checks above read a loop
* idling at a few na as ready, because their currents vanish together
xmk1 weak1 vss avdd avdd sg13_hv_pmos w=0.4u l=80u        $ four in series, 70 na at 2.5 v slow_cold, 120 na at tt
xmk2 weak2 vss weak1 avdd sg13_hv_pmos w=0.4u l=80u $ same as xmk1
xmk3 weak3 vss weak2 avdd sg13_hv_pmos w=0.4u l=80u $ same as xmk1
xmk4 weak vss weak3 avdd sg13_hv_pmos w=0.4u l=80u $ same as xmk1
xmk5 weak nbias vss vss sg13_hv_nmos w=1u l=4u            $ 1 ua once the loop runs

* ready is nor of q, bad and weak
xmo1 nor1 q avdd avdd sg13_hv_pmos w=1u l=0.5u            $ small logic, drives a latch input
xmo2 nor2 bad nor1 avdd sg13_hv_pmos w=1u l=0.5u $ small logic
xmo5 ready weak nor2 avdd sg13_hv_pmos w=1u l=0.5u $ small logic
xmo3 ready q vss vss sg13_hv_nmos w=1u l=0.5u $ small logic
xmo4 ready bad vss vss sg13_hv_nmos w=1u l=0.5u $ small logic
xmo6 ready weak vss vss sg13_hv_nmos w=1u l=0.5u $ small logic
.ends dryref_bias
