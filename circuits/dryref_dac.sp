* dryref_dac
.subckt dryref_dac avdd pbias t4h t3h t2h t1h t0h t4l t3l t2l t1l t0l d1 d2

* binary bits of 1.066 x 19.1 um units on pbias; a set bit steers its unit into d2
* the unit current is set by length: narrower units moved against the pbias diode with the
* corner, and the step then missed 0.8 mv at slow_cold
xu0 s0 pbias avdd avdd sg13_hv_pmos w=1.066u l=19.1u ng=1 $ one unit, 10.3 na at tt, about 0.78 mv a code at the input
xa0 s0 t0l d2 avdd sg13_hv_pmos w=1u l=0.4u $ small, one unit
xb0 s0 t0h d1 avdd sg13_hv_pmos w=1u l=0.4u $ small, one unit

xu1 s1 pbias avdd avdd sg13_hv_pmos w=2.132u l=19.1u ng=2 $ two units
xa1 s1 t1l d2 avdd sg13_hv_pmos w=1u l=0.4u $ small, two units
xb1 s1 t1h d1 avdd sg13_hv_pmos w=1u l=0.4u $ small, two units

xu2 s2 pbias avdd avdd sg13_hv_pmos w=4.264u l=19.1u ng=4 $ four units
xa2 s2 t2l d2 avdd sg13_hv_pmos w=1u l=0.4u $ small, four units
xb2 s2 t2h d1 avdd sg13_hv_pmos w=1u l=0.4u $ small, four units

xu3 s3 pbias avdd avdd sg13_hv_pmos w=8.528u l=19.1u ng=8 $ eight units
xa3 s3 t3l d2 avdd sg13_hv_pmos w=2u l=0.4u $ wider for eight units
xb3 s3 t3h d1 avdd sg13_hv_pmos w=2u l=0.4u $ wider for eight units

xu4 s4 pbias avdd avdd sg13_hv_pmos w=17.056u l=19.1u ng=16 $ sixteen units
xa4 s4 t4l d2 avdd sg13_hv_pmos w=2u l=0.4u $ wider for sixteen units
xb4 s4 t4h d1 avdd sg13_hv_pmos w=2u l=0.4u $ wider for sixteen units
.ends dryref_dac
