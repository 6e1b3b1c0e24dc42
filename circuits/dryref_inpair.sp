* dryref_inpair
.subckt dryref_inpair g1 g2 d1 d2 s1 s2 vss
* wide and short for weak inversion at 2 uA a side, so gm tracks the ptat tail
xm1 d1 g1 s1 vss sg13_hv_nmos w=60u l=1u ng=8 $ weak inversion at 2 ua
xm2 d2 g2 s2 vss sg13_hv_nmos w=60u l=1u ng=8 $ matches xm1

* off gates that part s1 from s2 on the shared diffusion, one at each of the four joints
xsep1 s1 vss s2 vss sg13_hv_nmos w=7.5u l=1u ng=1 $ one finger of xm1
xsep2 s2 vss s1 vss sg13_hv_nmos w=7.5u l=1u ng=1 $ one finger of xm1
xsep3 s1 vss s2 vss sg13_hv_nmos w=7.5u l=1u ng=1 $ one finger of xm1
xsep4 s2 vss s1 vss sg13_hv_nmos w=7.5u l=1u ng=1 $ one finger of xm1

* end dummies, off
xdummy1 vss vss vss vss sg13_hv_nmos w=7.5u l=1u ng=1 $ one finger of xm1
xdummy2 vss vss vss vss sg13_hv_nmos w=7.5u l=1u ng=1 $ one finger of xm1
.ends dryref_inpair
