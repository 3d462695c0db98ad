v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=cp}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=cn}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=out_ret}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=ring}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=gnd}
C {spiral_ct.sym} 150 0 0 0 {name=L1 spiceprefix=X l=0.70n k=0.6}
C {lab_pin.sym} 120 0 0 0 {name=l1 lab=cp}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=cn}
C {lab_pin.sym} 150 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 150 30 0 0 {name=l4 lab=gnd}
T {collector choke, resonates the collector and trap} 180 -20 0 0 0.2 0.2 {}
C {spiral.sym} 0 150 0 0 {name=L2 spiceprefix=X l=20p}
C {lab_pin.sym} 0 120 0 0 {name=l5 lab=cp}
C {lab_pin.sym} 0 180 0 0 {name=l6 lab=sp}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=gnd}
T {20 pH series} 30 130 0 0 0.2 0.2 {}
C {spiral.sym} 300 150 0 0 {name=L3 spiceprefix=X l=20p}
C {lab_pin.sym} 300 120 0 0 {name=l8 lab=cn}
C {lab_pin.sym} 300 180 0 0 {name=l9 lab=sn}
C {lab_pin.sym} 320 150 0 0 {name=l10 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l11 lab=sp}
C {lab_pin.sym} 0 330 0 0 {name=l12 lab=balp}
T {600 fF blocks the collector DC} 30 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l13 lab=sn}
C {lab_pin.sym} 300 330 0 0 {name=l14 lab=baln}
C {guanella.sym} 150 500 0 0 {name=T1 spiceprefix=X}
C {lab_pin.sym} 110 480 0 0 {name=l15 lab=balp}
C {lab_pin.sym} 110 520 0 0 {name=l16 lab=baln}
C {lab_pin.sym} 110 500 0 0 {name=l17 lab=ring}
C {lab_pin.sym} 190 480 0 0 {name=l18 lab=out}
C {lab_pin.sym} 190 520 0 0 {name=l19 lab=out_ret}
C {lab_pin.sym} 150 540 0 0 {name=l20 lab=ring}
T {1:4 balun, own returns} 180 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 600 0 0 {name=R1 w=20e-6 l=1e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l21 lab=out_ret}
C {lab_pin.sym} 400 630 0 0 {name=l22 lab=ring}
T {return strap, 0.8 ohm} 430 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l24 lab=gnd}
T {1 pF local RF ground at the taps} 630 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 150 0 0 {name=C4 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 120 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 700 180 0 0 {name=l26 lab=dec}
T {5 pF each} 730 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 150 0 0 {name=C5 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 120 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 800 180 0 0 {name=l28 lab=dec}
C {sg13g2_pr/cap_cmim.sym} 900 150 0 0 {name=C6 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 120 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 900 180 0 0 {name=l30 lab=dec}
C {sg13g2_pr/cap_cmim.sym} 1000 150 0 0 {name=C7 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 120 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1000 180 0 0 {name=l32 lab=dec}
C {sg13g2_pr/rsil.sym} 700 300 0 0 {name=R2 w=10e-6 l=3e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 270 0 0 {name=l33 lab=dec}
C {lab_pin.sym} 700 330 0 0 {name=l34 lab=gnd}
T {3 ohm damps the bond wire to Q 1.7} 730 280 0 0 0.2 0.2 {}
C {spiral.sym} 0 750 0 0 {name=L4 spiceprefix=X l=0.4n}
C {lab_pin.sym} 0 720 0 0 {name=l35 lab=cp}
C {lab_pin.sym} 0 780 0 0 {name=l36 lab=trp}
C {lab_pin.sym} 20 750 0 0 {name=l37 lab=gnd}
T {second-harmonic trap, 52 GHz} 30 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C8 model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l38 lab=trp}
C {lab_pin.sym} 0 930 0 0 {name=l39 lab=gnd}
T {24 fF, looks like 32 fF at 26 GHz} 30 880 0 0 0.2 0.2 {}
C {spiral.sym} 300 750 0 0 {name=L5 spiceprefix=X l=0.4n}
C {lab_pin.sym} 300 720 0 0 {name=l40 lab=cn}
C {lab_pin.sym} 300 780 0 0 {name=l41 lab=trn}
C {lab_pin.sym} 320 750 0 0 {name=l42 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=C9 model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l43 lab=trn}
C {lab_pin.sym} 300 930 0 0 {name=l44 lab=gnd}
