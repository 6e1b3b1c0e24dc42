loop measurement, known loops
* t(s) = zl/(zl+zs)*h1*(a0*h2 + b*hbp), zs 10k, zl 100k, h1 and h2 poles at {f1} and {f2},
* hbp a band-pass at {fr} with quality {q}; b = 0 leaves a two-pole loop
.param a0=1000 f1=1k f2=1meg b=0 fr=5meg q=2 vzac=1 izac=0
* forward path from vref, buffered poles, inverting drive through zs
e1 n1 0 vref 0 1
r1 n1 p1 1k
c1 p1 0 {1/(6.283185307*1k*f1)}
e2 n2 0 p1 0 1
r2 n2 p2 1k
c2 p2 0 {1/(6.283185307*1k*f2)}
e4 nb 0 p1 0 1
lb nb nb1 {1k*q/(6.283185307*fr)}
cb nb1 bp {1/(6.283185307*fr*1k*q)}
rb bp 0 1k
e3 drive 0 value={-a0*v(p2) - b*v(bp)}
rs drive vdrive 10k
rl vref 0 100k
vz vref vdrive dc 0 ac {vzac}
iz 0 vdrive dc 0 ac {izac}
