* Guanella 1:4 output balun

* One lumped section of a coupled pair, as a symmetric pi with half of every
* capacitance at each end, so that joined sections carry the full value at
* the inner nodes. The substrate loss is a resistance in series with the
* capacitance to ring, which keeps ring isolated at DC as the oxide does.

.subckt guanella_section a_in a_out b_in b_out ring ls=145e-12 k=0.8 r=0.2
+ cm=4.3e-15 cg=2.9e-15 rsub=200

* coupled conductors
la a_in a_mid {ls}
ra a_mid a_out {r}
lb b_in b_mid {ls}
rb b_mid b_out {r}
kab la lb {k}

* odd-mode capacitance between the conductors
cm_in a_in b_in {cm/2}
cm_out a_out b_out {cm/2}

* even-mode capacitance through the substrate to ring
rga_in a_in a_in_sub {2*rsub}
cga_in a_in_sub ring {cg/2}
rga_out a_out a_out_sub {2*rsub}
cga_out a_out_sub ring {cg/2}
rgb_in b_in b_in_sub {2*rsub}
cgb_in b_in_sub ring {cg/2}
rgb_out b_out b_out_sub {2*rsub}
cgb_out b_out_sub ring {cg/2}
.ends guanella_section

* A coupled line of characteristic impedance z0 between its two conductors
* and an eighth-wave odd-mode delay at f0. The line inductance z0*tau and
* capacitance tau/z0 are split over the sections. In the odd mode a section
* has the loop inductance 2*ls*(1 - k) and the capacitance cm + cg/2 between
* the conductors, and zeven = sqrt(ls*(1 + k)/cg) is the even-mode impedance
* of one conductor to ring.
*
* zeven defaults to 300 ohm, six times the odd-mode impedance of one
* conductor (z0/2). The even-mode impedance must be high for bandwidth and
* balance, which broadside coupling with a coplanar ring and no ground plane
* beneath allows, but the exposed substrate still closes part of the return
* (Transmission Line Transformers for Broadband K/Ka Power Amplifiers in Bulk
* CMOS, sections 2.3.2, 3.2 and 3.3). With k = 0.8 the even mode is then 1.5
* times slower than the odd mode, a permittivity ratio of 2.25, which is
* below the silicon to oxide ratio of about 2.9. The even-mode line stays
* well short of the half wave at which it would short the balanced side.
*
* The line Q at f0 is shared between the conductor resistance and the
* substrate loss of cg, which has a Q of qsub at f0. The substrate loss
* reaches the odd mode only through the share of cg in the odd-mode
* capacitance. qsub = 10 is an estimate, since the kit gives no substrate
* loss, and it adds about 0.1 dB to the insertion loss. Note that the split
* keeps the DC resistance of the four conductors in series from bal_p to
* bal_n near 6.5 ohm.

.subckt guanella_line a_in a_out b_in b_out ring z0=100 f0=27e9 q=15 k=0.8
+ zeven=300 qsub=10

* The sections parameter must match the instance count below.
.param sections = 8
.param tau = {1/(8*f0)}
.param omega = {6.283185307179586*f0}

* odd mode per section
.param lodd = {z0*tau/sections}
.param codd = {tau/(z0*sections)}
.param ls = {lodd/(2*(1 - k))}

* even mode per section
.param cg = {ls*(1 + k)/zeven**2}
.param cm = {codd - cg/2}

* split the loss
.param share = {cg/(cg + 2*cm)}
.param qwire = {1/(1/q - share/qsub)}
.param r = {omega*(lodd/2)/qwire}

* series form of the substrate loss, same admittance at f0
.param cseries = {cg*(1 + 1/qsub**2)}
.param rsub = {qsub/(omega*cg*(1 + qsub**2))}

x1 a_in a_1 b_in b_1 ring guanella_section ls={ls} k={k} r={r} cm={cm} cg={cseries} rsub={rsub}
x2 a_1 a_2 b_1 b_2 ring guanella_section ls={ls} k={k} r={r} cm={cm} cg={cseries} rsub={rsub}
x3 a_2 a_3 b_2 b_3 ring guanella_section ls={ls} k={k} r={r} cm={cm} cg={cseries} rsub={rsub}
x4 a_3 a_4 b_3 b_4 ring guanella_section ls={ls} k={k} r={r} cm={cm} cg={cseries} rsub={rsub}
x5 a_4 a_5 b_4 b_5 ring guanella_section ls={ls} k={k} r={r} cm={cm} cg={cseries} rsub={rsub}
x6 a_5 a_6 b_5 b_6 ring guanella_section ls={ls} k={k} r={r} cm={cm} cg={cseries} rsub={rsub}
x7 a_6 a_7 b_6 b_7 ring guanella_section ls={ls} k={k} r={r} cm={cm} cg={cseries} rsub={rsub}
x8 a_7 a_out b_7 b_out ring guanella_section ls={ls} k={k} r={r} cm={cm} cg={cseries} rsub={rsub}
.ends guanella_line

* The two lines are in parallel on the unbalanced side and in series on the
* balanced side, so a 50 ohm load appears as 200 ohm between bal_p and bal_n.
* At DC all five terminals are joined through the conductors. In thimble ct
* is tied to ring outside the balun, so the odd-mode virtual ground and the
* even-mode return are one node.

.subckt guanella bal_p bal_n ct unbal unbal_ret ring z0=100 f0=27e9 q=15
+ k=0.8 zeven=300 qsub=10

* line a, unbal to bal_p and unbal_ret to ct
xa unbal bal_p unbal_ret ct ring guanella_line z0={z0} f0={f0} q={q} k={k}
+ zeven={zeven} qsub={qsub}

* line b, unbal to ct and unbal_ret to bal_n
xb unbal ct unbal_ret bal_n ring guanella_line z0={z0} f0={f0} q={q} k={k}
+ zeven={zeven} qsub={qsub}
.ends guanella
