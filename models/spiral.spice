* Spiral inductor models

* Note that rdc is in ohm and csub in F per nH of l. The winding resistance
* rdc*l is in series, and a resistor across the inductance takes the rest of
* the series resistance that gives q at fq, so l and q hold exactly at fq.
*
* csub is a third of the substrate capacitance of a TopMetal2 winding. A 1 nH
* winding of 5 um width is about 0.7 mm long, about 30 fF at 3.2 aF/um2 of
* area and 31 aF/um of exposed edge. Driven in antiphase, the voltage along
* the winding runs linearly from +v to -v, and the stored energy matches a
* third of that capacitance split between the two ends.

.subckt spiral p n sub l=1e-9 q=12 fq=26e9 rdc=1.5 csub=10e-15

* series loss at fq
.param omega = {6.283185307179586*fq}
.param rseries = {omega*l/q}
.param rwire = {rdc*l/1e-9}

* convert the remainder to a parallel resistor
.param qpar = {omega*l/(rseries - rwire)}
.param lcoil = {l*(1 + 1/qpar**2)}
.param rpar = {(rseries - rwire)*(1 + qpar**2)}
.param ctotal = {csub*l/1e-9}

rwire p mid {rwire}
lcoil mid n {lcoil}
rpar mid n {rpar}

* half to each end
cp p sub {ctotal/2}
cn n sub {ctotal/2}
.ends spiral

* Each half is built as a spiral of l/2 under differential drive, where the
* other half adds k times its own inductance, so the self inductance of a
* half is (l/2)/(1 + k). From ct to p and n tied together the halves oppose,
* and only lself*(1 - k)/2 remains.

.subckt spiral_ct p n ct sub l=1e-9 k=0.6 q=12 fq=26e9 rdc=1.5 csub=10e-15

* loss of one half at fq
.param omega = {6.283185307179586*fq}
.param lhalf = {l/2}
.param rseries = {omega*lhalf/q}
.param rwire = {rdc*lhalf/1e-9}

* parallel resistor and self inductance
.param qpar = {omega*lhalf/(rseries - rwire)}
.param lself = {lhalf*(1 + 1/qpar**2)/(1 + k)}
.param rpar = {(rseries - rwire)*(1 + qpar**2)}
.param ctotal = {csub*l/1e-9}

rwire_p p mid_p {rwire}
lcoil_p mid_p ct {lself}
rpar_p mid_p ct {rpar}

lcoil_n ct mid_n {lself}
rpar_n ct mid_n {rpar}
rwire_n mid_n n {rwire}

kcoil lcoil_p lcoil_n {k}

* Place half at each end as in spiral. The tap is at AC ground in use, so
* it carries none.
cp p sub {ctotal/2}
cn n sub {ctotal/2}
.ends spiral_ct
