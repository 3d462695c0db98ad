v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=bdp}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=bdn}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=refd}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=29.7e-6 l=29.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ap}
T {1.3 pF AC coupling} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=29.7e-6 l=29.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=an}
C {spiral.sym} 0 150 0 0 {name=L1 spiceprefix=X l=0.236n}
C {lab_pin.sym} 0 120 0 0 {name=l5 lab=ap}
C {lab_pin.sym} 0 180 0 0 {name=l6 lab=bdp}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=gnd}
T {tunes the base reactance} 30 130 0 0 0.2 0.2 {}
C {spiral.sym} 300 150 0 0 {name=L2 spiceprefix=X l=0.236n}
C {lab_pin.sym} 300 120 0 0 {name=l8 lab=an}
C {lab_pin.sym} 300 180 0 0 {name=l9 lab=bdn}
C {lab_pin.sym} 320 150 0 0 {name=l10 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=2e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l11 lab=bdp}
C {lab_pin.sym} 0 330 0 0 {name=l12 lab=refd}
T {100 ohm shunt sets the real part} 30 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R2 w=2e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l13 lab=bdn}
C {lab_pin.sym} 300 330 0 0 {name=l14 lab=refd}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l15 lab=refd}
C {lab_pin.sym} 600 330 0 0 {name=l16 lab=gnd}
T {1.35 pF decouples the reference} 630 280 0 0 0.2 0.2 {}
