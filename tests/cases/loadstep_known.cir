load step measurement, known waveforms
* 1.22 V, then at each edge a first extreme {first1} and {first2} V, the opposite peak
* {opposite1} and {opposite2} V 0.25 us later, back to 1.22 V at 0.95 us; {lead} V before the
* first edge, falling to 1.22 V over the 5 us before it, and {tail} V of drift over the last
* 5.1 us of the run
.param first1=-3m opposite1=0.6m first2=2m opposite2=-0.8m lead=0 tail=0
vref vref 0 pwl(0 {1.22 + lead} 20u {1.22 + lead} 25u 1.22 25.05u {1.22 + first1} 25.3u {1.22 + opposite1} 25.95u 1.22
+ 45u 1.22 45.05u {1.22 + first2} 45.3u {1.22 + opposite2} 45.95u 1.22 60u 1.22 65.1u {1.22 + tail})
