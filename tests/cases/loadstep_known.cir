load step measurement, known waveforms
* 1.22 V, then at each edge a first extreme {first1} and {first2} V, the opposite peak
* {opposite1} and {opposite2} V 0.25 us later, back to 1.22 V at 0.95 us
.param first1=-3m opposite1=0.6m first2=2m opposite2=-0.8m
vref vref 0 pwl(0 1.22 40u 1.22 40.05u {1.22 + first1} 40.3u {1.22 + opposite1} 40.95u 1.22
+ 80u 1.22 80.05u {1.22 + first2} 80.3u {1.22 + opposite2} 80.95u 1.22 120u 1.22)
