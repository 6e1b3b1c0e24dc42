* dryref_amp
.subckt dryref_amp avdd inp inn g1 g2 d1 d2 s1 s2 nbias calh call out vref vss

* input select, transmission gates; the always-on gate at g2 balances g1's
xsn1 inn call g1 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc, gate load only
xsp1 inn calh g1 avdd sg13_hv_pmos w=1u l=0.4u $ carries no dc, gate load only
xsn2 inp calh g1 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc, gate load only
xsp2 inp call g1 avdd sg13_hv_pmos w=1u l=0.4u $ carries no dc, gate load only
xsn3 inp avdd g2 vss sg13_hv_nmos w=1u l=0.45u $ same as xsn2, always on
xsp3 inp vss g2 avdd sg13_hv_pmos w=1u l=0.4u $ same as xsp2, always on

* tail, four nbias units, ptat
xmtail tail nbias vss vss sg13_hv_nmos w=4u l=4u ng=4 $ four nbias units, 4 ua, 2 ua a side

* source degeneration, so the pair stays linear over the trim span; its share of the trim step
* is the unit current times rppd, which follows the bias over the corners
xrs1 s1 tail vss rppd w=2u l=135u $ 17.5 kohm, 1/gm of an input device at 2 ua
xrs2 s2 tail vss rppd w=2u l=135u $ matches xrs1

* mirror load, current density of m6 so that d2 sits at d1 in balance
* the mirror carries three times the pair's current, so its mismatch dominates the offset through
* the degenerated gm; the long channel gives it four times the area at the same w/l
xm3 d1 d1 avdd avdd sg13_hv_pmos w=60u l=2u ng=12 $ pair and replica, density of xm6, 120 um2 for matching
xm4 d2 d1 avdd avdd sg13_hv_pmos w=60u l=2u ng=12 $ matches xm3

* common-gate return of cc, 4 uA, so that its gm stands well above the degenerated gm1 and the
* loop gain is 18 dB under unity where the phase reaches -180 degrees
* the d1 branch is a replica without cc, so the mirror stays balanced at every temperature and code
xmcg2 d2 cgg cgs vss sg13_hv_nmos w=20u l=1u ng=2 $ 4 ua, wide for weak inversion
xmcgs2 cgs nbias vss vss sg13_hv_nmos w=8u l=8u ng=8 $ w/l of four nbias units, 4 ua, 64 um2 for matching
xmcg1 d1 cgg cgs1 vss sg13_hv_nmos w=20u l=1u ng=2 $ replica of xmcg2
xmcgs1 cgs1 nbias vss vss sg13_hv_nmos w=8u l=8u ng=8 $ replica of xmcgs2

* common-gate bias, two diodes fed from the mirror, about 70 nA; the long leg keeps the supply out of the diode current
* the gate must be ground-referenced and quiet, because any ripple on it reaches vref through cc
xmgp cgg d1 avdd avdd sg13_hv_pmos w=4u l=8u ng=1 $ long, about 70 na
xmgd1 cgg cgg gmid vss sg13_hv_nmos w=1u l=4u ng=1 $ diode, about 70 na
xmgd2 gmid gmid vss vss sg13_hv_nmos w=1u l=4u ng=1 $ diode, about 70 na

* miller capacitor through s_cc, open while calibrating
xcc vref ccb cap_cmim w=41u l=41u $ about 2.5 pf
xscn ccb call cgs vss sg13_hv_nmos w=2u l=0.45u $ small against cc
xscp ccb calh cgs avdd sg13_hv_pmos w=2u l=0.4u $ small against cc

* second stage, eight nbias units
xm6 out d2 avdd avdd sg13_hv_pmos w=40u l=0.5u ng=4 $ gm near 250 us
xm7 out nbias vss vss sg13_hv_nmos w=8u l=4u ng=8 $ eight nbias units, 8 ua

* s_out, open while calibrating
xson out call vref vss sg13_hv_nmos w=4u l=0.45u $ low resistance against the 5 pf load
xsop out calh vref avdd sg13_hv_pmos w=4u l=0.4u $ low resistance against the 5 pf load
.ends dryref_amp
