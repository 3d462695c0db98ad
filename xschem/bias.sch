v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias block} -400 -520 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=gnd}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=iref}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=range}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=refd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=refo}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=MS0 w=2u l=0.45u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 20 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 50 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 80 0 1 {name=l3 sig_type=std_logic lab=nd0}
C {lab_pin.sym} 20 50 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {series dummy, matches switch drop} -20 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 210 0 0 {name=MN0 w=5u l=2u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 180 0 1 {name=l5 sig_type=std_logic lab=nd0}
C {lab_pin.sym} -20 210 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 240 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 210 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {20 units of 2.5 uA, long L for matching} -20 252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 50 0 0 {name=MS1 w=2u l=0.45u ng=1 m=7 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 20 0 1 {name=l9 sig_type=std_logic lab=gated}
C {lab_pin.sym} 280 50 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 80 0 1 {name=l11 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 320 50 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {always on} 280 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 210 0 0 {name=MN1 w=5u l=2u ng=1 m=7 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 180 0 1 {name=l13 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 280 210 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 240 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 210 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {low range 7 units} 280 252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 50 0 0 {name=MS2 w=2u l=0.45u ng=1 m=13 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 20 0 1 {name=l17 sig_type=std_logic lab=gated}
C {lab_pin.sym} 580 50 0 0 {name=l18 sig_type=std_logic lab=range}
C {lab_pin.sym} 620 80 0 1 {name=l19 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 620 50 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {range switch} 580 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 210 0 0 {name=MN2 w=5u l=2u ng=1 m=13 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 180 0 1 {name=l21 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 580 210 0 0 {name=l22 sig_type=std_logic lab=iref}
C {lab_pin.sym} 620 240 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 210 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {high range adds 13 units} 580 252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -150 0 0 {name=MP1 w=40u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -120 0 1 {name=l25 sig_type=std_logic lab=gated}
C {lab_pin.sym} 280 -150 0 0 {name=l26 sig_type=std_logic lab=gated}
C {lab_pin.sym} 320 -180 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -150 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {diode, low Vov for headroom at 1.52 V} 280 -108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=MP2 w=40u l=1u ng=1 m=18 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -120 0 1 {name=l29 sig_type=std_logic lab=refd}
C {lab_pin.sym} 580 -150 0 0 {name=l30 sig_type=std_logic lab=gated}
C {lab_pin.sym} 620 -180 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -150 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {x18 of MP1} 580 -108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 50 0 0 {name=MS3 w=2u l=0.45u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 20 0 1 {name=l33 sig_type=std_logic lab=gateo}
C {lab_pin.sym} 880 50 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 80 0 1 {name=l35 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 920 50 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {always on} 880 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 210 0 0 {name=MN3 w=5u l=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 180 0 1 {name=l37 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 880 210 0 0 {name=l38 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 240 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 920 210 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {low range 5 units} 880 252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 50 0 0 {name=MS4 w=2u l=0.45u ng=1 m=9 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 20 0 1 {name=l41 sig_type=std_logic lab=gateo}
C {lab_pin.sym} 1180 50 0 0 {name=l42 sig_type=std_logic lab=range}
C {lab_pin.sym} 1220 80 0 1 {name=l43 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 1220 50 0 1 {name=l44 sig_type=std_logic lab=gnd}
T {range switch} 1180 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 210 0 0 {name=MN4 w=5u l=2u ng=1 m=9 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 180 0 1 {name=l45 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 1180 210 0 0 {name=l46 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1220 240 0 1 {name=l47 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 210 0 1 {name=l48 sig_type=std_logic lab=gnd}
T {high range adds 9 units} 1180 252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -150 0 0 {name=MP3 w=30u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10.2p ad=10.2p ps=60.68u pd=60.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -120 0 1 {name=l49 sig_type=std_logic lab=gateo}
C {lab_pin.sym} 880 -150 0 0 {name=l50 sig_type=std_logic lab=gateo}
C {lab_pin.sym} 920 -180 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -150 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {diode, same density as MP1} 880 -108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -150 0 0 {name=MP4 w=30u l=1u ng=1 m=18 model=sg13_hv_pmos spiceprefix=X as=10.2p ad=10.2p ps=60.68u pd=60.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -120 0 1 {name=l53 sig_type=std_logic lab=refo}
C {lab_pin.sym} 1180 -150 0 0 {name=l54 sig_type=std_logic lab=gateo}
C {lab_pin.sym} 1220 -180 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -150 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {x18 of MP3} 1180 -108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 50 0 0 {name=MS5 w=2u l=0.45u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 20 0 1 {name=l57 sig_type=std_logic lab=gatev}
C {lab_pin.sym} 1480 50 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 80 0 1 {name=l59 sig_type=std_logic lab=nd5}
C {lab_pin.sym} 1520 50 0 1 {name=l60 sig_type=std_logic lab=gnd}
T {always on} 1480 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 210 0 0 {name=MN5 w=5u l=2u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 180 0 1 {name=l61 sig_type=std_logic lab=nd5}
C {lab_pin.sym} 1480 210 0 0 {name=l62 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1520 240 0 1 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 210 0 1 {name=l64 sig_type=std_logic lab=gnd}
T {low range 6 units} 1480 252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 50 0 0 {name=MS7 w=2u l=0.45u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1670 20 0 1 {name=l95 sig_type=std_logic lab=gatev}
C {lab_pin.sym} 1630 50 0 0 {name=l96 sig_type=std_logic lab=range}
C {lab_pin.sym} 1670 80 0 1 {name=l97 sig_type=std_logic lab=nd7}
C {lab_pin.sym} 1670 50 0 1 {name=l98 sig_type=std_logic lab=gnd}
T {range switch} 1630 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 210 0 0 {name=MN7 w=5u l=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1670 180 0 1 {name=l99 sig_type=std_logic lab=nd7}
C {lab_pin.sym} 1630 210 0 0 {name=l100 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1670 240 0 1 {name=l101 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1670 210 0 1 {name=l102 sig_type=std_logic lab=gnd}
T {high range adds 10 units for the cascode base load} 1630 252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -150 0 0 {name=MP5 w=40u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -120 0 1 {name=l65 sig_type=std_logic lab=gatev}
C {lab_pin.sym} 1480 -150 0 0 {name=l66 sig_type=std_logic lab=gatev}
C {lab_pin.sym} 1520 -180 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -150 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {diode, low Vov} 1480 -108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -150 0 0 {name=MP6 w=40u l=1u ng=1 m=30 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -120 0 1 {name=l69 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1780 -150 0 0 {name=l70 sig_type=std_logic lab=gatev}
C {lab_pin.sym} 1820 -180 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -150 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {x30, 1.2 mA high, 0.45 mA low} 1780 -108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 50 0 0 {name=MS6 w=2u l=0.45u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 20 0 1 {name=l73 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 2080 50 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 80 0 1 {name=l75 sig_type=std_logic lab=nd6}
C {lab_pin.sym} 2120 50 0 1 {name=l76 sig_type=std_logic lab=gnd}
T {always on} 2080 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 210 0 0 {name=MN6 w=5u l=2u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 180 0 1 {name=l77 sig_type=std_logic lab=nd6}
C {lab_pin.sym} 2080 210 0 0 {name=l78 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2120 240 0 1 {name=l79 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 210 0 1 {name=l80 sig_type=std_logic lab=gnd}
T {40 units set the drop across R1} 2080 252 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -150 0 0 {name=R1 w=1u l=14.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -180 0 0 {name=l81 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2100 -120 0 0 {name=l82 sig_type=std_logic lab=vbase}
T {3.8 k, 0.38 V at 100 uA} 2080 -108 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 50 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2420 20 0 1 {name=l83 sig_type=std_logic lab=q1c}
C {lab_pin.sym} 2380 50 0 0 {name=l84 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 2420 80 0 1 {name=l85 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2420 50 0 1 {name=l86 sig_type=std_logic lab=gnd}
T {shunt, takes the spare current, Nx=4 against self-heating} 2380 92 0 0 0.2 0.2 {}
C {devices/vsource.sym} 2560 -50 0 0 {name=Vloop value=0}
C {lab_pin.sym} 2560 -80 0 1 {name=l93 sig_type=std_logic lab=q1c}
C {lab_pin.sym} 2560 -20 0 1 {name=l94 sig_type=std_logic lab=vcas}
T {0 V loop break, where vcas_loop injects} 2540 -8 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 50 0 0 {name=C1 model=cap_cmim w=40u l=40u m=2 spiceprefix=X}
C {lab_pin.sym} 2700 20 0 0 {name=l87 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2700 80 0 0 {name=l88 sig_type=std_logic lab=gnd}
T {about 5 pF, low RF impedance} 2680 92 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -150 0 0 {name=C4 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -180 0 0 {name=l89 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2300 -120 0 0 {name=l90 sig_type=std_logic lab=vbase}
T {bypasses R1 at high frequency} 2280 -108 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R2 w=0.5u l=72u model=rppd body=gnd spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l91 sig_type=std_logic lab=range}
C {lab_pin.sym} 0 -370 0 0 {name=l92 sig_type=std_logic lab=gnd}
T {about 150 k, open pin selects low range} -20 -358 0 0 0.2 0.2 {}
