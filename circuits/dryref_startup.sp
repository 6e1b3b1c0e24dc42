* dryref_startup
.subckt dryref_startup avdd nbias vref x calh call kick vss

* bias kick, sinks current from kick
xmw dead kick avdd avdd sg13_hv_pmos w=0.4u l=80u           $ a few na once the loop runs
xcw avdd dead cap_cmim w=10u l=10u                        $ lifts dead during the avdd ramp
xmd dead nbias vss vss sg13_hv_nmos w=1u l=4u            $ unit sink, far stronger than xmw

* a slow avdd ramp lifts dead by a fraction of a na, less than xmd sinks while the loop idles
* at a few na at -40 c, so a fixed leak keeps the kick on until the loop carries a few percent
* of its current
xml1 leak1 vss avdd avdd sg13_hv_pmos w=0.4u l=80u         $ four in series, 70 na at 2.5 v slow_cold, 120 na at tt
xml2 leak2 vss leak1 avdd sg13_hv_pmos w=0.4u l=80u $ same as xml1
xml3 leak3 vss leak2 avdd sg13_hv_pmos w=0.4u l=80u $ same as xml1
xml4 dead vss leak3 avdd sg13_hv_pmos w=0.4u l=80u $ same as xml1
xmk kick dead vss vss sg13_hv_nmos w=1u l=8u             $ switch, long so that a held kick stays gentle

* vref against nbias
xmt tail nbias vss vss sg13_hv_nmos w=0.5u l=80u           $ about 25 na
xma above nbias tail vss sg13_hv_nmos w=4u l=2u            $ 4x wider, trip sits above nbias
xmb mir vref tail vss sg13_hv_nmos w=1u l=2u             $ weak inversion, sharp steering
xmp1 mir mir avdd avdd sg13_hv_pmos w=1u l=4u $ mirror, long for low current
xmp2 above mir avdd avdd sg13_hv_pmos w=1u l=4u $ matches xmp1

* enable is nor of above and calh
xmn1 nor above avdd avdd sg13_hv_pmos w=1u l=0.5u         $ small logic
xmn2 enable calh nor avdd sg13_hv_pmos w=1u l=0.5u $ small logic
xmn3 enable above vss vss sg13_hv_nmos w=1u l=0.5u $ small logic
xmn4 enable calh vss vss sg13_hv_nmos w=1u l=0.5u $ small logic

* core kick, three unit sinks
xms1 x call pull1 vss sg13_hv_nmos w=2u l=0.5u           $ switches, small drop at 3 ua
xms2 pull1 enable pull2 vss sg13_hv_nmos w=2u l=0.5u $ same as xms1
xml1 pull2 nbias vss vss sg13_hv_nmos w=1u l=4u          $ 3 units give about 3 ua ptat
xml2 pull2 nbias vss vss sg13_hv_nmos w=1u l=4u $ same as xml1
xml3 pull2 nbias vss vss sg13_hv_nmos w=1u l=4u $ same as xml1
.ends dryref_startup
