v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=bdp}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=bdn}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=dp}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=dn}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=bop}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=bon}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=cp}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=cn}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=vcas}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=refd}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=refo}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bdp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=edp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
T {Nx=4 near peak fT at 3.5 mA} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=bdn}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=edn}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/rsil.sym} 20 120 0 0 {name=R1 w=4e-6 l=20e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 90 0 0 {name=l9 lab=edp}
C {lab_pin.sym} 20 150 0 0 {name=l10 lab=gnd}
T {37 ohm degeneration} 50 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 320 120 0 0 {name=R2 w=4e-6 l=20e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 90 0 0 {name=l11 lab=edn}
C {lab_pin.sym} 320 150 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=refd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=refd}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=erd}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=gnd}
T {driver reference, 1:4} 630 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 120 0 0 {name=R3 w=1e-6 l=20e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 90 0 0 {name=l17 lab=erd}
C {lab_pin.sym} 620 150 0 0 {name=l18 lab=gnd}
T {146 ohm, four times R1} 650 100 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 370 0 0 {name=l19 lab=mp}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=bop}
C {lab_pin.sym} 20 430 0 0 {name=l21 lab=gnd}
C {lab_pin.sym} 20 400 0 0 {name=l22 lab=gnd}
T {two Nx=8 a side for the ohmic floor, each with its own cascode} 30 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 250 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 220 0 0 {name=l23 lab=cp}
C {lab_pin.sym} -20 250 0 0 {name=l24 lab=vcas}
C {lab_pin.sym} 20 280 0 0 {name=l25 lab=mp}
C {lab_pin.sym} 20 250 0 0 {name=l26 lab=gnd}
T {cascode above its unit} 30 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 150 400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 170 370 0 0 {name=l27 lab=mp2}
C {lab_pin.sym} 130 400 0 0 {name=l28 lab=bop}
C {lab_pin.sym} 170 430 0 0 {name=l29 lab=gnd}
C {lab_pin.sym} 170 400 0 0 {name=l30 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 150 250 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 170 220 0 0 {name=l31 lab=cp}
C {lab_pin.sym} 130 250 0 0 {name=l32 lab=vcas}
C {lab_pin.sym} 170 280 0 0 {name=l33 lab=mp2}
C {lab_pin.sym} 170 250 0 0 {name=l34 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 400 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 320 370 0 0 {name=l35 lab=mn}
C {lab_pin.sym} 280 400 0 0 {name=l36 lab=bon}
C {lab_pin.sym} 320 430 0 0 {name=l37 lab=gnd}
C {lab_pin.sym} 320 400 0 0 {name=l38 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 250 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 320 220 0 0 {name=l39 lab=cn}
C {lab_pin.sym} 280 250 0 0 {name=l40 lab=vcas}
C {lab_pin.sym} 320 280 0 0 {name=l41 lab=mn}
C {lab_pin.sym} 320 250 0 0 {name=l42 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 450 400 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 470 370 0 0 {name=l43 lab=mn2}
C {lab_pin.sym} 430 400 0 0 {name=l44 lab=bon}
C {lab_pin.sym} 470 430 0 0 {name=l45 lab=gnd}
C {lab_pin.sym} 470 400 0 0 {name=l46 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 450 250 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 470 220 0 0 {name=l47 lab=cn}
C {lab_pin.sym} 430 250 0 0 {name=l48 lab=vcas}
C {lab_pin.sym} 470 280 0 0 {name=l49 lab=mn2}
C {lab_pin.sym} 470 250 0 0 {name=l50 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 370 0 0 {name=l51 lab=refo}
C {lab_pin.sym} 780 400 0 0 {name=l52 lab=bro}
C {lab_pin.sym} 820 430 0 0 {name=l53 lab=gnd}
C {lab_pin.sym} 820 400 0 0 {name=l54 lab=gnd}
T {output reference, 1:16 a side} 830 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 300 0 0 {name=R4 w=0.5e-6 l=8.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 270 0 0 {name=l55 lab=refo}
C {lab_pin.sym} 720 330 0 0 {name=l56 lab=bro}
T {4.6 kohm, sixteen base feeds} 750 280 0 0 0.2 0.2 {}
