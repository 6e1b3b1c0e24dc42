* dryref_rptat
.subckt dryref_rptat e2 e1 vss
* r1, twenty-four 2.5k units, sets the 1 uA ptat unit current from delta vbe
xr1_1 e2 r1n1 vss rppd w=2u l=19u $ one 2.5k unit; half units let r2 follow the array in small steps
xr1_2 r1n1 r1n2 vss rppd w=2u l=19u
xr1_3 r1n2 r1n3 vss rppd w=2u l=19u
xr1_4 r1n3 r1n4 vss rppd w=2u l=19u
xr1_5 r1n4 r1n5 vss rppd w=2u l=19u
xr1_6 r1n5 r1n6 vss rppd w=2u l=19u
xr1_7 r1n6 r1n7 vss rppd w=2u l=19u
xr1_8 r1n7 r1n8 vss rppd w=2u l=19u
xr1_9 r1n8 r1n9 vss rppd w=2u l=19u
xr1_10 r1n9 r1n10 vss rppd w=2u l=19u
xr1_11 r1n10 r1n11 vss rppd w=2u l=19u
xr1_12 r1n11 r1n12 vss rppd w=2u l=19u
xr1_13 r1n12 r1n13 vss rppd w=2u l=19u
xr1_14 r1n13 r1n14 vss rppd w=2u l=19u
xr1_15 r1n14 r1n15 vss rppd w=2u l=19u
xr1_16 r1n15 r1n16 vss rppd w=2u l=19u
xr1_17 r1n16 r1n17 vss rppd w=2u l=19u
xr1_18 r1n17 r1n18 vss rppd w=2u l=19u
xr1_19 r1n18 r1n19 vss rppd w=2u l=19u
xr1_20 r1n19 r1n20 vss rppd w=2u l=19u
xr1_21 r1n20 r1n21 vss rppd w=2u l=19u
xr1_22 r1n21 r1n22 vss rppd w=2u l=19u
xr1_23 r1n22 r1n23 vss rppd w=2u l=19u
xr1_24 r1n23 e1 vss rppd w=2u l=19u
* r2, sixteen of the same units, least slope of vbg in a dc temperature sweep
xr2_1 e1 r2n1 vss rppd w=2u l=19u $ one unit of sixteen
xr2_2 r2n1 r2n2 vss rppd w=2u l=19u
xr2_3 r2n2 r2n3 vss rppd w=2u l=19u
xr2_4 r2n3 r2n4 vss rppd w=2u l=19u
xr2_5 r2n4 r2n5 vss rppd w=2u l=19u
xr2_6 r2n5 r2n6 vss rppd w=2u l=19u
xr2_7 r2n6 r2n7 vss rppd w=2u l=19u
xr2_8 r2n7 r2n8 vss rppd w=2u l=19u
xr2_9 r2n8 r2n9 vss rppd w=2u l=19u
xr2_10 r2n9 r2n10 vss rppd w=2u l=19u
xr2_11 r2n10 r2n11 vss rppd w=2u l=19u
xr2_12 r2n11 r2n12 vss rppd w=2u l=19u
xr2_13 r2n12 r2n13 vss rppd w=2u l=19u
xr2_14 r2n13 r2n14 vss rppd w=2u l=19u
xr2_15 r2n14 r2n15 vss rppd w=2u l=19u
xr2_16 r2n15 vss vss rppd w=2u l=19u
.ends dryref_rptat
