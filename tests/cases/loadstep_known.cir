load step measurement, known waveforms
* 1.22 V, then at each edge a first extreme {first1} and {first2} V, the opposite peak
* {opposite1} and {opposite2} V 0.25 us later, back to 1.22 V at 0.95 us
.param first1=-3m opposite1=0.6m first2=2m opposite2=-0.8m
vref vref 0 pwl(0 1.22 100u 1.22 100.05u {1.22 + first1} 100.3u {1.22 + opposite1} 100.95u 1.22
+ 140u 1.22 140.05u {1.22 + first2} 140.3u {1.22 + opposite2} 140.95u 1.22 180u 1.22)
