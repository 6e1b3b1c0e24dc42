* dryref_load
.subckt dryref_load avdd c1 c2 vcas inp inn vref vbg nbias calh call vss

* collector cascodes, equal current density so c1 and c2 sit at one level
xmc1 inp vcas c1 vss sg13_hv_nmos w=20u l=1u ng=10 $ ten fingers for 10 ua
xmc2 inn vcas c2 vss sg13_hv_nmos w=2u l=1u ng=1 $ one finger for 1 ua

* vtop diode, 11 uA closed loop; wide for headroom at 3.0 V slow and cold
xmtop vtop vtop avdd avdd sg13_hv_pmos w=40u l=1u ng=4 $ headroom at 3.0 v slow and cold

* load resistors, equal 20k units 2 um wide; bodies on vtop so that their capacitance moves with vtop
xrl1 vtop inp vtop rppd w=2u l=154u $ one 20k unit
xrl2_1 vtop rl2n1 vtop rppd w=2u l=154u $ ten 20k units in series
xrl2_2 rl2n1 rl2n2 vtop rppd w=2u l=154u
xrl2_3 rl2n2 rl2n3 vtop rppd w=2u l=154u
xrl2_4 rl2n3 rl2n4 vtop rppd w=2u l=154u
xrl2_5 rl2n4 rl2n5 vtop rppd w=2u l=154u
xrl2_6 rl2n5 rl2n6 vtop rppd w=2u l=154u
xrl2_7 rl2n6 rl2n7 vtop rppd w=2u l=154u
xrl2_8 rl2n7 rl2n8 vtop rppd w=2u l=154u
xrl2_9 rl2n8 rl2n9 vtop rppd w=2u l=154u
xrl2_10 rl2n9 inn vtop rppd w=2u l=154u

* divider, 14 over 75 units of 4.3k, 3.2 uA; half units centre the calibrated vref on 1.220 v
xra_1 vref ran1 vss rppd w=2u l=33u $ one 4.3k unit of fourteen
xra_2 ran1 ran2 vss rppd w=2u l=33u
xra_3 ran2 ran3 vss rppd w=2u l=33u
xra_4 ran3 ran4 vss rppd w=2u l=33u
xra_5 ran4 ran5 vss rppd w=2u l=33u
xra_6 ran5 ran6 vss rppd w=2u l=33u
xra_7 ran6 ran7 vss rppd w=2u l=33u
xra_8 ran7 ran8 vss rppd w=2u l=33u
xra_9 ran8 ran9 vss rppd w=2u l=33u
xra_10 ran9 ran10 vss rppd w=2u l=33u
xra_11 ran10 ran11 vss rppd w=2u l=33u
xra_12 ran11 ran12 vss rppd w=2u l=33u
xra_13 ran12 ran13 vss rppd w=2u l=33u
xra_14 ran13 vbg vss rppd w=2u l=33u
xrb_1 vbg rbn1 vss rppd w=2u l=33u $ one 4.3k unit of 75
xrb_2 rbn1 rbn2 vss rppd w=2u l=33u
xrb_3 rbn2 rbn3 vss rppd w=2u l=33u
xrb_4 rbn3 rbn4 vss rppd w=2u l=33u
xrb_5 rbn4 rbn5 vss rppd w=2u l=33u
xrb_6 rbn5 rbn6 vss rppd w=2u l=33u
xrb_7 rbn6 rbn7 vss rppd w=2u l=33u
xrb_8 rbn7 rbn8 vss rppd w=2u l=33u
xrb_9 rbn8 rbn9 vss rppd w=2u l=33u
xrb_10 rbn9 rbn10 vss rppd w=2u l=33u
xrb_11 rbn10 rbn11 vss rppd w=2u l=33u
xrb_12 rbn11 rbn12 vss rppd w=2u l=33u
xrb_13 rbn12 rbn13 vss rppd w=2u l=33u
xrb_14 rbn13 rbn14 vss rppd w=2u l=33u
xrb_15 rbn14 rbn15 vss rppd w=2u l=33u
xrb_16 rbn15 rbn16 vss rppd w=2u l=33u
xrb_17 rbn16 rbn17 vss rppd w=2u l=33u
xrb_18 rbn17 rbn18 vss rppd w=2u l=33u
xrb_19 rbn18 rbn19 vss rppd w=2u l=33u
xrb_20 rbn19 rbn20 vss rppd w=2u l=33u
xrb_21 rbn20 rbn21 vss rppd w=2u l=33u
xrb_22 rbn21 rbn22 vss rppd w=2u l=33u
xrb_23 rbn22 rbn23 vss rppd w=2u l=33u
xrb_24 rbn23 rbn24 vss rppd w=2u l=33u
xrb_25 rbn24 rbn25 vss rppd w=2u l=33u
xrb_26 rbn25 rbn26 vss rppd w=2u l=33u
xrb_27 rbn26 rbn27 vss rppd w=2u l=33u
xrb_28 rbn27 rbn28 vss rppd w=2u l=33u
xrb_29 rbn28 rbn29 vss rppd w=2u l=33u
xrb_30 rbn29 rbn30 vss rppd w=2u l=33u
xrb_31 rbn30 rbn31 vss rppd w=2u l=33u
xrb_32 rbn31 rbn32 vss rppd w=2u l=33u
xrb_33 rbn32 rbn33 vss rppd w=2u l=33u
xrb_34 rbn33 rbn34 vss rppd w=2u l=33u
xrb_35 rbn34 rbn35 vss rppd w=2u l=33u
xrb_36 rbn35 rbn36 vss rppd w=2u l=33u
xrb_37 rbn36 rbn37 vss rppd w=2u l=33u
xrb_38 rbn37 rbn38 vss rppd w=2u l=33u
xrb_39 rbn38 rbn39 vss rppd w=2u l=33u
xrb_40 rbn39 rbn40 vss rppd w=2u l=33u
xrb_41 rbn40 rbn41 vss rppd w=2u l=33u
xrb_42 rbn41 rbn42 vss rppd w=2u l=33u
xrb_43 rbn42 rbn43 vss rppd w=2u l=33u
xrb_44 rbn43 rbn44 vss rppd w=2u l=33u
xrb_45 rbn44 rbn45 vss rppd w=2u l=33u
xrb_46 rbn45 rbn46 vss rppd w=2u l=33u
xrb_47 rbn46 rbn47 vss rppd w=2u l=33u
xrb_48 rbn47 rbn48 vss rppd w=2u l=33u
xrb_49 rbn48 rbn49 vss rppd w=2u l=33u
xrb_50 rbn49 rbn50 vss rppd w=2u l=33u
xrb_51 rbn50 rbn51 vss rppd w=2u l=33u
xrb_52 rbn51 rbn52 vss rppd w=2u l=33u
xrb_53 rbn52 rbn53 vss rppd w=2u l=33u
xrb_54 rbn53 rbn54 vss rppd w=2u l=33u
xrb_55 rbn54 rbn55 vss rppd w=2u l=33u
xrb_56 rbn55 rbn56 vss rppd w=2u l=33u
xrb_57 rbn56 rbn57 vss rppd w=2u l=33u
xrb_58 rbn57 rbn58 vss rppd w=2u l=33u
xrb_59 rbn58 rbn59 vss rppd w=2u l=33u
xrb_60 rbn59 rbn60 vss rppd w=2u l=33u
xrb_61 rbn60 rbn61 vss rppd w=2u l=33u
xrb_62 rbn61 rbn62 vss rppd w=2u l=33u
xrb_63 rbn62 rbn63 vss rppd w=2u l=33u
xrb_64 rbn63 rbn64 vss rppd w=2u l=33u
xrb_65 rbn64 rbn65 vss rppd w=2u l=33u
xrb_66 rbn65 rbn66 vss rppd w=2u l=33u
xrb_67 rbn66 rbn67 vss rppd w=2u l=33u
xrb_68 rbn67 rbn68 vss rppd w=2u l=33u
xrb_69 rbn68 rbn69 vss rppd w=2u l=33u
xrb_70 rbn69 rbn70 vss rppd w=2u l=33u
xrb_71 rbn70 rbn71 vss rppd w=2u l=33u
xrb_72 rbn71 rbn72 vss rppd w=2u l=33u
xrb_73 rbn72 rbn73 vss rppd w=2u l=33u
xrb_74 rbn73 rbn74 vss rppd w=2u l=33u
xrb_75 rbn74 vss vss rppd w=2u l=33u

* replica sinks, 10 and 1 units of nbias, hold the loads while calibrating
xmr1 r1d nbias vss vss sg13_hv_nmos w=10u l=4u ng=10 $ ten units, 10 ua
xmr2 r2d nbias vss vss sg13_hv_nmos w=1u l=4u ng=1 $ one unit, 1 ua
xsr1 c1 calh r1d vss sg13_hv_nmos w=1u l=0.45u $ switch, small drop at 10 ua
xsr2 c2 calh r2d vss sg13_hv_nmos w=1u l=0.45u $ switch, small drop at 1 ua
.ends dryref_load
