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
C {sg13g2_pr/rsil.sym} 20 120 0 0 {name=R1 w=3e-6 l=62.7e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 90 0 0 {name=l100 lab=edp}
C {lab_pin.sym} 20 150 0 0 {name=l101 lab=gnd}
C {sg13g2_pr/rsil.sym} 60 120 0 0 {name=R5 w=3e-6 l=62.7e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 90 0 0 {name=l102 lab=edp}
C {lab_pin.sym} 60 150 0 0 {name=l103 lab=gnd}
C {sg13g2_pr/rsil.sym} 100 120 0 0 {name=R6 w=3e-6 l=62.7e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 90 0 0 {name=l104 lab=edp}
C {lab_pin.sym} 100 150 0 0 {name=l105 lab=gnd}
C {sg13g2_pr/rsil.sym} 140 120 0 0 {name=R7 w=3e-6 l=62.7e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 90 0 0 {name=l106 lab=edp}
C {lab_pin.sym} 140 150 0 0 {name=l107 lab=gnd}
T {37 ohm degeneration as four 148 ohm strips, 8 contacts a row, for the mean current at 0.11 mA a contact} 20 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 320 120 0 0 {name=R2 w=3e-6 l=62.7e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 90 0 0 {name=l108 lab=edn}
C {lab_pin.sym} 320 150 0 0 {name=l109 lab=gnd}
C {sg13g2_pr/rsil.sym} 360 120 0 0 {name=R8 w=3e-6 l=62.7e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 90 0 0 {name=l110 lab=edn}
C {lab_pin.sym} 360 150 0 0 {name=l111 lab=gnd}
C {sg13g2_pr/rsil.sym} 400 120 0 0 {name=R9 w=3e-6 l=62.7e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 90 0 0 {name=l112 lab=edn}
C {lab_pin.sym} 400 150 0 0 {name=l113 lab=gnd}
C {sg13g2_pr/rsil.sym} 440 120 0 0 {name=R10 w=3e-6 l=62.7e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 90 0 0 {name=l114 lab=edn}
C {lab_pin.sym} 440 150 0 0 {name=l115 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=refd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=refd}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=erd}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=gnd}
T {driver reference, 1:4} 630 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 120 0 0 {name=R3 w=3e-6 l=62.7e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 90 0 0 {name=l17 lab=erd}
C {lab_pin.sym} 620 150 0 0 {name=l18 lab=gnd}
T {148 ohm, one strip of the four in R1} 650 100 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 370 0 0 {name=l19 lab=mp}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=bop}
C {lab_pin.sym} 20 430 0 0 {name=l21 lab=gnd}
C {lab_pin.sym} 20 400 0 0 {name=l22 lab=gnd}
T {two Nx=8 a side for the ohmic floor, each with its own cascode} 30 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 250 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 220 0 0 {name=l23 lab=cp}
C {lab_pin.sym} -20 250 0 0 {name=l24 lab=vcas_line}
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
C {lab_pin.sym} 130 250 0 0 {name=l32 lab=vcas_line}
C {lab_pin.sym} 170 280 0 0 {name=l33 lab=mp2}
C {lab_pin.sym} 170 250 0 0 {name=l34 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 400 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 320 370 0 0 {name=l35 lab=mn}
C {lab_pin.sym} 280 400 0 0 {name=l36 lab=bon}
C {lab_pin.sym} 320 430 0 0 {name=l37 lab=gnd}
C {lab_pin.sym} 320 400 0 0 {name=l38 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 250 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 320 220 0 0 {name=l39 lab=cn}
C {lab_pin.sym} 280 250 0 0 {name=l40 lab=vcas_line}
C {lab_pin.sym} 320 280 0 0 {name=l41 lab=mn}
C {lab_pin.sym} 320 250 0 0 {name=l42 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 450 400 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 470 370 0 0 {name=l43 lab=mn2}
C {lab_pin.sym} 430 400 0 0 {name=l44 lab=bon}
C {lab_pin.sym} 470 430 0 0 {name=l45 lab=gnd}
C {lab_pin.sym} 470 400 0 0 {name=l46 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 450 250 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 470 220 0 0 {name=l47 lab=cn}
C {lab_pin.sym} 430 250 0 0 {name=l48 lab=vcas_line}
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
C {sg13g2_pr/rsil.sym} 1000 250 0 0 {name=R11 w=2e-6 l=4.45e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 220 0 0 {name=l140 lab=vcas}
C {lab_pin.sym} 1000 280 0 0 {name=l141 lab=vcas_line}
C {sg13g2_pr/rsil.sym} 1100 250 0 0 {name=R12 w=2e-6 l=4.45e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 220 0 0 {name=l142 lab=vcas}
C {lab_pin.sym} 1100 280 0 0 {name=l143 lab=vcas_line}
T {10 ohm between the bias block's decoupling and the core's, one 20 ohm at each end} 1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 250 0 0 {name=C1 model=cap_cmim w=30e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 220 0 0 {name=l144 lab=gnd}
C {lab_pin.sym} 1250 280 0 0 {name=l145 lab=vcas_line}
C {sg13g2_pr/cap_cmim.sym} 1350 250 0 0 {name=C2 model=cap_cmim w=30e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 220 0 0 {name=l146 lab=gnd}
C {lab_pin.sym} 1350 280 0 0 {name=l147 lab=vcas_line}
T {1.66 pF beside the cascodes, 3.7 ohm at 26 GHz} 1250 300 0 0 0.2 0.2 {}
