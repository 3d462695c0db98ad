* meas_soa: known terminal waveforms and collector currents at 26 GHz

* Terminal voltages come from sources, and each device's currents from a
* diode-connected plain BJT with bf=3, named as the kit names its npn13G2, so
* that ic is 3/4 and ib 1/4 of the current fed in.
.model plain npn(bf=3)
.subckt npn13g2 c b e
Qnpn13g2 c b e plain
.ends

* device a: Vcb 1.1 + 1.5 sin, Vce 1.8 + 1.2 sin, Veb -0.7 + 0.3 sin, ic 4.5 mA
Vca ca 0 sin(2.0 1.2 26e9)
Vba ba 0 sin(0.9 -0.3 26e9)
Vea ea 0 dc 0.2
xqa na na 0 npn13g2
Ia 0 na dc 6m

* device b: Vcb 1.6 + 0.8 sin, Vce 1.0 + 0.5 sin, Veb 0.6 + 0.3 sin, ic 6 mA
Vcb cb 0 sin(1.0 0.5 26e9)
Vbb bb 0 sin(-0.6 -0.3 26e9)
xqb nb nb 0 npn13g2
Ib 0 nb dc 8m

* device r: only its base-collector junction conducts, so ic is negative
xqr 0 nr nr npn13g2
Ir 0 nr dc 1m

* collectors: 1 V fundamental each in antiphase, 0.4 and 0.6 V second harmonic in phase
Vcp1 cp1 0 sin(1.5 1.0 26e9)
Vcp2 cp cp1 sin(0 0.4 52e9)
Vcn1 cn1 0 sin(1.5 -1.0 26e9)
Vcn2 cn cn1 sin(0 0.6 52e9)

* output: 0.8 V fundamental, 0.1 V second and 0.05 V third harmonic across out and out_ret
Vout1 out1 0 sin(0 1.0 26e9)
Vout2 out2 out1 sin(0 0.1 52e9 0 0 45)
Vout3 out out2 sin(0 0.05 78e9)
Vret out_ret 0 sin(0 0.2 26e9)

* hold nodes: vcas steps down 5 mV by 3 ns under a ripple, vcas2 drifts 1 mV a ns
Vvcas1 vcas1 0 pwl(0 1.2 2n 1.2 3n 1.195)
Vvcas vcas vcas1 sin(0 0.05 26e9)
Vvcas2 vcas2 0 pwl(0 1.2 1n 1.2 11n 1.19)

.control
* save the device currents, which ngspice keeps only when asked
save v(ca) v(ba) v(ea) v(cb) v(bb) v(nr) v(cp) v(cn) v(out) v(out_ret) v(vcas) v(vcas2)
+ @q.xqa.qnpn13g2[ic] @q.xqa.qnpn13g2[ib] @q.xqb.qnpn13g2[ic] @q.xqb.qnpn13g2[ib]
+ @q.xqr.qnpn13g2[ic]
tran 0.5p 11n 0 0.5p
write meas_soa.raw v(ca) v(ba) v(ea) v(cb) v(bb) v(nr) v(cp) v(cn) v(out) v(out_ret)
+ v(vcas) v(vcas2) @q.xqa.qnpn13g2[ic] @q.xqa.qnpn13g2[ib] @q.xqb.qnpn13g2[ic]
+ @q.xqb.qnpn13g2[ib] @q.xqr.qnpn13g2[ic]
.endc
.end
