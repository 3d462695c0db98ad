v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=dp}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=dn}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=bop}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=bon}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=refo}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=gnd}
C {spiral_ct.sym} 150 0 0 0 {name=L1 spiceprefix=X l=0.43n k=0.6}
C {lab_pin.sym} 120 0 0 0 {name=l1 lab=dp}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=dn}
C {lab_pin.sym} 150 -30 0 0 {name=l3 lab=vdrv}
C {lab_pin.sym} 150 30 0 0 {name=l4 lab=gnd}
T {resonates the interstage near 26 GHz with the drawn core's base tracks} 180 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 450 0 0 0 {name=R3 w=12.5e-6 l=21.95e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 450 30 0 0 {name=l6 lab=vdrv}
T {13 ohm supply filter, 12.5 um wide so that each end
holds 36 contacts (10.8 mA) against 9.4 mA under drive} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=vdrv}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=gnd}
T {2.4 pF} 630 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=C1 model=cap_cmim w=18.4e-6 l=18.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l9 lab=dp}
C {lab_pin.sym} 0 180 0 0 {name=l10 lab=bop}
T {510 fF coupling} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 150 0 0 {name=C2 model=cap_cmim w=18.4e-6 l=18.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l11 lab=dn}
C {lab_pin.sym} 300 180 0 0 {name=l12 lab=bon}
C {sg13g2_pr/rsil.sym} 0 300 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=bop}
C {lab_pin.sym} 0 330 0 0 {name=l14 lab=refo}
T {290 ohm base feed} 30 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 300 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l15 lab=bon}
C {lab_pin.sym} 300 330 0 0 {name=l16 lab=refo}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l17 lab=refo}
C {lab_pin.sym} 600 330 0 0 {name=l18 lab=gnd}
T {1.35 pF decouples the reference} 630 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 150 450 1 0 {name=R4 w=1e-6 l=37e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 450 0 0 {name=l19 lab=dp}
C {lab_pin.sym} 180 450 0 1 {name=l20 lab=dn}
C {lab_pin.sym} 150 480 0 0 {name=l21 lab=gnd}
T {260 ohm across the tank, flattens the band} 120 490 0 0 0.2 0.2 {}
