v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias generator} -400 -200 0 0 0.5 0.5 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=PD}
C {opin.sym} -380 -80 0 0 {name=p2 lab=VCMI}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=IBP_OTA}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=IBN_OTA}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=IBP_CMFB}
C {iopin.sym} -400 0 0 0 {name=p6 lab=AVDD}
C {iopin.sym} -400 20 0 0 {name=p7 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=GP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=AVDD}
T {core PMOS diode, moderate inversion} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=GP}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=GNC}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MC2 l=2u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=GP}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=GNC}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=XB}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=AVSS}
T {cascode, L = 2 um for low DIBL} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RC1 w=0.5e-6 l=75e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l13 lab=GNC}
C {lab_pin.sym} 300 230 0 1 {name=l14 lab=GN}
T {self-biased cascode, about 0.2 V on the mirror drains} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M2 l=2u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l15 lab=XB}
C {lab_pin.sym} -20 400 0 0 {name=l16 lab=GN}
C {lab_pin.sym} 20 430 0 1 {name=l17 lab=XS}
C {lab_pin.sym} 20 400 0 1 {name=l18 lab=AVSS}
T {K = 4 against M1} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MC1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l19 lab=GN}
C {lab_pin.sym} 280 400 0 0 {name=l20 lab=GNC}
C {lab_pin.sym} 320 430 0 1 {name=l21 lab=XA}
C {lab_pin.sym} 320 400 0 1 {name=l22 lab=AVSS}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RS w=0.5e-6 l=23.5e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l23 lab=XS}
C {lab_pin.sym} 0 630 0 1 {name=l24 lab=XSF}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MPF l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l176 lab=XSF}
C {lab_pin.sym} -20 800 0 0 {name=l177 lab=PDB}
C {lab_pin.sym} 20 830 0 1 {name=l178 lab=AVSS}
C {lab_pin.sym} 20 800 0 1 {name=l179 lab=AVSS}
T {Footer opens the M2 branch in power-down, where the M2 stack leaked 0.25 uA at ff_hot. Its on-resistance adds about 2 % to RS.} 60 780 0 0 0.2 0.2 {}
T {sets 5 uA a branch at tt} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l25 lab=XA}
C {lab_pin.sym} 280 600 0 0 {name=l26 lab=GN}
C {lab_pin.sym} 320 630 0 1 {name=l27 lab=AVSS}
C {lab_pin.sym} 320 600 0 1 {name=l28 lab=AVSS}
T {unit NMOS, weak inversion, L = 2 um} 360 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MS1A l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l172 lab=AVDD}
C {lab_pin.sym} 580 -200 0 0 {name=l173 lab=PD}
C {lab_pin.sym} 620 -170 0 1 {name=l174 lab=SM}
C {lab_pin.sym} 620 -200 0 1 {name=l175 lab=AVDD}
T {Weak pull-up as two 10 um devices in series, since the models stop at L = 10 um} 660 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MS1B l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 lab=SM}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=PD}
C {lab_pin.sym} 620 30 0 1 {name=l31 lab=S}
C {lab_pin.sym} 620 0 0 1 {name=l32 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MS2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=S}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=GN}
C {lab_pin.sym} 620 230 0 1 {name=l35 lab=AVSS}
C {lab_pin.sym} 620 200 0 1 {name=l36 lab=AVSS}
T {senses the running core, strong against MS1 at every corner} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 lab=GP}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=S}
C {lab_pin.sym} 920 30 0 1 {name=l39 lab=GN}
C {lab_pin.sym} 920 0 0 1 {name=l40 lab=AVSS}
T {kicks GP down and GN up} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MI1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=AVDD}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=PD}
C {lab_pin.sym} 1220 30 0 1 {name=l43 lab=PDB}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=AVDD}
T {long, leaks little when DVDD is below AVDD} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MI2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=PDB}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=PD}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=AVSS}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l49 lab=GN}
C {lab_pin.sym} 1480 0 0 0 {name=l50 lab=PD}
C {lab_pin.sym} 1520 30 0 1 {name=l51 lab=AVSS}
C {lab_pin.sym} 1520 0 0 1 {name=l52 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l53 lab=AVDD}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=PDB}
C {lab_pin.sym} 1520 230 0 1 {name=l55 lab=GP}
C {lab_pin.sym} 1520 200 0 1 {name=l56 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l57 lab=AVDD}
C {lab_pin.sym} 1780 0 0 0 {name=l58 lab=PDB}
C {lab_pin.sym} 1820 30 0 1 {name=l59 lab=YP}
C {lab_pin.sym} 1820 0 0 1 {name=l60 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MP4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l61 lab=S}
C {lab_pin.sym} 1780 200 0 0 {name=l62 lab=PD}
C {lab_pin.sym} 1820 230 0 1 {name=l63 lab=AVSS}
C {lab_pin.sym} 1820 200 0 1 {name=l64 lab=AVSS}
T {holds the start-up off in power-down} 1860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MP5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l65 lab=VG}
C {lab_pin.sym} 2080 0 0 0 {name=l66 lab=PD}
C {lab_pin.sym} 2120 30 0 1 {name=l67 lab=AVSS}
C {lab_pin.sym} 2120 0 0 1 {name=l68 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MP6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l69 lab=VCMI}
C {lab_pin.sym} 2080 200 0 0 {name=l70 lab=PD}
C {lab_pin.sym} 2120 230 0 1 {name=l71 lab=AVSS}
C {lab_pin.sym} 2120 200 0 1 {name=l72 lab=AVSS}
T {empties the VCMI decoupling cap} 2160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPM l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l73 lab=AVDD}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=YP}
C {lab_pin.sym} 620 430 0 1 {name=l75 lab=XP}
C {lab_pin.sym} 620 400 0 1 {name=l76 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPC l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l77 lab=XP}
C {lab_pin.sym} 580 600 0 0 {name=l78 lab=ZP}
C {lab_pin.sym} 620 630 0 1 {name=l79 lab=YP}
C {lab_pin.sym} 620 600 0 1 {name=l80 lab=AVDD}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=RC2 w=0.5e-6 l=75e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 1 {name=l81 lab=YP}
C {lab_pin.sym} 900 430 0 1 {name=l82 lab=ZP}
T {PMOS cascode reference} 940 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MD2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l83 lab=ZP}
C {lab_pin.sym} 880 600 0 0 {name=l84 lab=GNC}
C {lab_pin.sym} 920 630 0 1 {name=l85 lab=XD}
C {lab_pin.sym} 920 600 0 1 {name=l86 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MD1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l87 lab=XD}
C {lab_pin.sym} 880 800 0 0 {name=l88 lab=GN}
C {lab_pin.sym} 920 830 0 1 {name=l89 lab=AVSS}
C {lab_pin.sym} 920 800 0 1 {name=l90 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MO3 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l91 lab=AVDD}
C {lab_pin.sym} 1180 400 0 0 {name=l92 lab=YP}
C {lab_pin.sym} 1220 430 0 1 {name=l93 lab=XO3}
C {lab_pin.sym} 1220 400 0 1 {name=l94 lab=AVDD}
T {10 uA into the OTA NMOS diode} 1260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MOC3 l=2u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l95 lab=XO3}
C {lab_pin.sym} 1180 600 0 0 {name=l96 lab=ZP}
C {lab_pin.sym} 1220 630 0 1 {name=l97 lab=IBN_OTA}
C {lab_pin.sym} 1220 600 0 1 {name=l98 lab=AVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MOC1 l=2u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l99 lab=IBP_OTA}
C {lab_pin.sym} 1480 400 0 0 {name=l100 lab=GNC}
C {lab_pin.sym} 1520 430 0 1 {name=l101 lab=XO1}
C {lab_pin.sym} 1520 400 0 1 {name=l102 lab=AVSS}
T {10 uA out of the OTA PMOS diode} 1560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MO1 l=2u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l103 lab=XO1}
C {lab_pin.sym} 1480 600 0 0 {name=l104 lab=GN}
C {lab_pin.sym} 1520 630 0 1 {name=l105 lab=AVSS}
C {lab_pin.sym} 1520 600 0 1 {name=l106 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MOC2 l=2u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l107 lab=IBP_CMFB}
C {lab_pin.sym} 1780 400 0 0 {name=l108 lab=GNC}
C {lab_pin.sym} 1820 430 0 1 {name=l109 lab=XO2}
C {lab_pin.sym} 1820 400 0 1 {name=l110 lab=AVSS}
T {10 uA out of the CMFB PMOS diode} 1860 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MO2 l=2u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l111 lab=XO2}
C {lab_pin.sym} 1780 600 0 0 {name=l112 lab=GN}
C {lab_pin.sym} 1820 630 0 1 {name=l113 lab=AVSS}
C {lab_pin.sym} 1820 600 0 1 {name=l114 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MA l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l115 lab=AVDD}
C {lab_pin.sym} -20 1000 0 0 {name=l116 lab=GP}
C {lab_pin.sym} 20 1030 0 1 {name=l117 lab=E}
C {lab_pin.sym} 20 1000 0 1 {name=l118 lab=AVDD}
T {no cascode, E sits 0.25 V below AVDD at ss_cold} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 0 1200 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=4.0e-6 l=4.0e-6 m=1}
C {lab_pin.sym} 20 1170 0 1 {name=l119 lab=E}
C {lab_pin.sym} -20 1200 0 0 {name=l120 lab=AVSS}
C {lab_pin.sym} 20 1230 0 1 {name=l121 lab=AVSS}
T {Vbe, the CTAT part of VCMI} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1000 0 0 {name=R1 w=0.5e-6 l=288e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 970 0 1 {name=l122 lab=E}
C {lab_pin.sym} 300 1030 0 1 {name=l123 lab=VREF}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=R2 w=0.5e-6 l=61.5e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 0 1 {name=l124 lab=VREF}
C {lab_pin.sym} 300 1230 0 1 {name=l125 lab=AVSS}
T {R1 and R2 weight Vbe against the core current, centred on 0.2 V over the corners} 340 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MR3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l126 lab=AVDD}
C {lab_pin.sym} 580 1000 0 0 {name=l127 lab=GP}
C {lab_pin.sym} 620 1030 0 1 {name=l128 lab=GC}
C {lab_pin.sym} 620 1000 0 1 {name=l129 lab=AVDD}
T {2.5 uA, the PTAT part of VCMI} 660 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1000 0 0 {name=RG w=0.5e-6 l=170e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 970 0 1 {name=l130 lab=GC}
C {lab_pin.sym} 900 1030 0 1 {name=l131 lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MRC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l132 lab=VG}
C {lab_pin.sym} 580 1200 0 0 {name=l133 lab=GC}
C {lab_pin.sym} 620 1230 0 1 {name=l134 lab=DR}
C {lab_pin.sym} 620 1200 0 1 {name=l135 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MR l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l136 lab=DR}
C {lab_pin.sym} 580 1400 0 0 {name=l137 lab=VG}
C {lab_pin.sym} 620 1430 0 1 {name=l138 lab=VREF}
C {lab_pin.sym} 620 1400 0 1 {name=l139 lab=AVSS}
T {replica of MF at a quarter of its current} 660 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MFC l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l140 lab=AVDD}
C {lab_pin.sym} 880 1200 0 0 {name=l141 lab=GC}
C {lab_pin.sym} 920 1230 0 1 {name=l142 lab=XFD}
C {lab_pin.sym} 920 1200 0 1 {name=l143 lab=AVSS}
T {Both followers get cascodes on GC, so MF and MR see the same drain voltage whatever AVDD is. The lv NMOS has about 20 mV/V of DIBL even at L = 4 um.} 960 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MF l=4u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l144 lab=XFD}
C {lab_pin.sym} 880 1400 0 0 {name=l145 lab=VG}
C {lab_pin.sym} 920 1430 0 1 {name=l146 lab=VCMI}
C {lab_pin.sym} 920 1400 0 1 {name=l147 lab=AVSS}
T {VCMI follower, about 5 kohm out} 960 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MK l=2u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l148 lab=VCMI}
C {lab_pin.sym} 1180 1200 0 0 {name=l149 lab=GN}
C {lab_pin.sym} 1220 1230 0 1 {name=l150 lab=AVSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l151 lab=AVSS}
T {10 uA follower load} 1260 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=C1 model=cap_cmim w=81.0e-6 l=81.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l152 lab=VCMI}
C {lab_pin.sym} 1500 1230 0 1 {name=l153 lab=AVSS}
T {10 pF decoupling} 1540 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1000 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 970 0 1 {name=l154 lab=GN}
C {lab_pin.sym} 1800 1030 0 1 {name=l155 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1000 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 970 0 1 {name=l156 lab=GNC}
C {lab_pin.sym} 2000 1030 0 1 {name=l157 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 2200 1000 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2200 970 0 1 {name=l158 lab=GP}
C {lab_pin.sym} 2200 1030 0 1 {name=l159 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 1 {name=l160 lab=YP}
C {lab_pin.sym} 1800 1230 0 1 {name=l161 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1200 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 1 {name=l162 lab=ZP}
C {lab_pin.sym} 2000 1230 0 1 {name=l163 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 2200 1200 0 0 {name=CW6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2200 1170 0 1 {name=l164 lab=IBP_OTA}
C {lab_pin.sym} 2200 1230 0 1 {name=l165 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1800 1400 0 0 {name=CW7 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 1 {name=l166 lab=IBP_CMFB}
C {lab_pin.sym} 1800 1430 0 1 {name=l167 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1400 0 0 {name=CW8 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2000 1370 0 1 {name=l168 lab=IBN_OTA}
C {lab_pin.sym} 2000 1430 0 1 {name=l169 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 2200 1400 0 0 {name=CW9 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 2200 1370 0 1 {name=l170 lab=VCMI}
C {lab_pin.sym} 2200 1430 0 1 {name=l171 lab=AVSS}
T {estimated wire loads} 1800 900 0 0 0.2 0.2 {}
T {matches MC2 and the output cascodes} 360 380 0 0 0.2 0.2 {}
T {inverts PD onto AVDD} 1260 180 0 0 0.2 0.2 {}
T {PD pull-downs and pull-ups, any size that settles in a few ns} 1500 -80 0 0 0.2 0.2 {}
T {PMOS unit at 5 uA} 660 380 0 0 0.2 0.2 {}
T {PMOS cascode, L = 2 um} 660 580 0 0 0.2 0.2 {}
T {cascoded unit sink that feeds the PMOS reference} 960 780 0 0 0.2 0.2 {}
T {two units, 10 uA} 1560 580 0 0 0.2 0.2 {}
T {two units, 10 uA} 1860 580 0 0 0.2 0.2 {}
T {about 0.2 V from GC down to VG} 940 990 0 0 0.2 0.2 {}
T {cascode of MR on GC} 660 1180 0 0 0.2 0.2 {}
