v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mbiasp l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IBP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=AVDD}
T {IBP diode, two 4u/1u units at 5 uA} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mtail l=1u w=180u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IBP}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=AVDD}
T {tail, 14 units for 70 uA} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Minp l=0.5u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=FOLDP}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=TAIL}
T {input pair in weak inversion, low VSG at ss_cold} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Minm l=0.5u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=INM}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=FOLDM}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=TAIL}
T {well on TAIL, no body effect} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mbiasn l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=IBN}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=IBN}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=AVSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=AVSS}
T {IBN diode, two 8u/2u units at 5 uA} 1580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Msinkp l=2u w=200u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=FOLDP}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=IBN}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=AVSS}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=AVSS}
T {folding sink, 10 units for 50 uA} 1980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Msinkm l=2u w=200u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=FOLDM}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=IBN}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=AVSS}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=AVSS}
T {folding sink, L = 2u for ro} -20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=Mcascnp l=0.5u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l29 lab=STAGEP}
C {lab_pin.sym} 380 260 0 0 {name=l30 lab=CASCN}
C {lab_pin.sym} 420 290 0 1 {name=l31 lab=FOLDP}
C {lab_pin.sym} 420 260 0 1 {name=l32 lab=AVSS}
T {NMOS cascode, 15 uA, short for the folding pole} 380 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=Mcascnm l=0.5u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l33 lab=STAGEM}
C {lab_pin.sym} 780 260 0 0 {name=l34 lab=CASCN}
C {lab_pin.sym} 820 290 0 1 {name=l35 lab=FOLDM}
C {lab_pin.sym} 820 260 0 1 {name=l36 lab=AVSS}
T {NMOS cascode, 15 uA} 780 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=Mcascnfeed l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=AVDD}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=IBP}
C {lab_pin.sym} 1220 290 0 1 {name=l39 lab=CASCN}
C {lab_pin.sym} 1220 260 0 1 {name=l40 lab=AVDD}
T {half unit, 2.5 uA into the replica} 1180 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=Mcascnbottom l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l41 lab=REFN}
C {lab_pin.sym} 1580 260 0 0 {name=l42 lab=REFN}
C {lab_pin.sym} 1620 290 0 1 {name=l43 lab=AVSS}
C {lab_pin.sym} 1620 260 0 1 {name=l44 lab=AVSS}
T {half unit, puts the sink VDS at the IBN diode VGS} 1580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=Mcascnref l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l45 lab=CASCN}
C {lab_pin.sym} 1980 260 0 0 {name=l46 lab=CASCN}
C {lab_pin.sym} 2020 290 0 1 {name=l47 lab=REFN}
C {lab_pin.sym} 2020 260 0 1 {name=l48 lab=AVSS}
T {replica at the cascode's current density} 1980 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=Mloadfixp l=1u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=AVDD}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=IBP}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=TOPP}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=AVDD}
T {fixed share of the load, about 12 uA} -20 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=Mloadfixm l=1u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l53 lab=AVDD}
C {lab_pin.sym} 380 520 0 0 {name=l54 lab=IBP}
C {lab_pin.sym} 420 550 0 1 {name=l55 lab=TOPM}
C {lab_pin.sym} 420 520 0 1 {name=l56 lab=AVDD}
T {fixed share of the load, about 12 uA} 380 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=Mloadcmp l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l57 lab=AVDD}
C {lab_pin.sym} 780 520 0 0 {name=l58 lab=VCMFB}
C {lab_pin.sym} 820 550 0 1 {name=l59 lab=TOPP}
C {lab_pin.sym} 820 520 0 1 {name=l60 lab=AVDD}
T {CMFB share, 2x the cmfb diode, short for a fast VCMFB} 780 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=Mloadcmm l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l61 lab=AVDD}
C {lab_pin.sym} 1180 520 0 0 {name=l62 lab=VCMFB}
C {lab_pin.sym} 1220 550 0 1 {name=l63 lab=TOPM}
C {lab_pin.sym} 1220 520 0 1 {name=l64 lab=AVDD}
T {CMFB share, 5.5 uA} 1180 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=Mcascpp l=0.5u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l65 lab=TOPP}
C {lab_pin.sym} 1580 520 0 0 {name=l66 lab=CASCP}
C {lab_pin.sym} 1620 550 0 1 {name=l67 lab=STAGEP}
C {lab_pin.sym} 1620 520 0 1 {name=l68 lab=AVDD}
T {PMOS cascode, 15 uA, small for less STAGE capacitance} 1580 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=Mcascpm l=0.5u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l69 lab=TOPM}
C {lab_pin.sym} 1980 520 0 0 {name=l70 lab=CASCP}
C {lab_pin.sym} 2020 550 0 1 {name=l71 lab=STAGEM}
C {lab_pin.sym} 2020 520 0 1 {name=l72 lab=AVDD}
T {PMOS cascode, 15 uA} 1980 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=Mcascpref l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=AVDD}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=REFP}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=REFP}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=AVDD}
T {replica at the cascode's current density} -20 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 780 0 0 {name=Rcascp w=0.5u l=340u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 750 0 1 {name=l77 lab=REFP}
C {lab_pin.sym} 400 810 0 1 {name=l78 lab=CASCP}
T {175 k rppd, about 0.2 V of load VSD} 380 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=Mcascpfeed l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l79 lab=CASCP}
C {lab_pin.sym} 780 780 0 0 {name=l80 lab=IBN}
C {lab_pin.sym} 820 810 0 1 {name=l81 lab=AVSS}
C {lab_pin.sym} 820 780 0 1 {name=l82 lab=AVSS}
T {quarter unit, 1.25 uA, small for power-down leakage} 780 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=Mauxtail l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l83 lab=AUXTAIL}
C {lab_pin.sym} 1180 780 0 0 {name=l84 lab=IBN}
C {lab_pin.sym} 1220 810 0 1 {name=l85 lab=AVSS}
C {lab_pin.sym} 1220 780 0 1 {name=l86 lab=AVSS}
T {auxiliary tail, one unit} 1180 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=Mauxp l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l87 lab=TOPP}
C {lab_pin.sym} 1580 780 0 0 {name=l88 lab=AUXP}
C {lab_pin.sym} 1620 810 0 1 {name=l89 lab=AUXTAIL}
C {lab_pin.sym} 1620 780 0 1 {name=l90 lab=AVSS}
T {auxiliary pair, gm near a tenth of the main pair} 1580 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 780 0 0 {name=Mauxm l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=l91 lab=TOPM}
C {lab_pin.sym} 1980 780 0 0 {name=l92 lab=AUXM}
C {lab_pin.sym} 2020 810 0 1 {name=l93 lab=AUXTAIL}
C {lab_pin.sym} 2020 780 0 1 {name=l94 lab=AVSS}
T {long channel, gate near VCM} 1980 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=Moutp l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l95 lab=SECONDSOURCE}
C {lab_pin.sym} -20 1040 0 0 {name=l96 lab=STAGEP}
C {lab_pin.sym} 20 1070 0 1 {name=l97 lab=OUTP}
C {lab_pin.sym} 20 1040 0 1 {name=l98 lab=AVDD}
T {second stage, 80 uA, gm sets the second pole} -20 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=Moutm l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l99 lab=SECONDSOURCE}
C {lab_pin.sym} 380 1040 0 0 {name=l100 lab=STAGEM}
C {lab_pin.sym} 420 1070 0 1 {name=l101 lab=OUTM}
C {lab_pin.sym} 420 1040 0 1 {name=l102 lab=AVDD}
T {second stage, 80 uA} 380 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=Msecondp l=2u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l103 lab=OUTP}
C {lab_pin.sym} 780 1040 0 0 {name=l104 lab=IBN}
C {lab_pin.sym} 820 1070 0 1 {name=l105 lab=AVSS}
C {lab_pin.sym} 820 1040 0 1 {name=l106 lab=AVSS}
T {second stage load, 14 units, 80 uA at VCM} 780 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=Msecondm l=2u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l107 lab=OUTM}
C {lab_pin.sym} 1180 1040 0 0 {name=l108 lab=IBN}
C {lab_pin.sym} 1220 1070 0 1 {name=l109 lab=AVSS}
C {lab_pin.sym} 1220 1040 0 1 {name=l110 lab=AVSS}
T {second stage load, L = 2u for ro} 1180 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1040 0 0 {name=Cmillerp model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1010 0 1 {name=l111 lab=STAGEP}
C {lab_pin.sym} 1600 1070 0 1 {name=l112 lab=ZEROP}
T {Miller cap, 1.1 pF, bottom plate on the resistor} 1580 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1040 0 0 {name=Cmillerm model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1010 0 1 {name=l113 lab=STAGEM}
C {lab_pin.sym} 2000 1070 0 1 {name=l114 lab=ZEROM}
T {Miller cap, 1.1 pF} 1980 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=Rzerop w=1u l=6u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l115 lab=ZEROP}
C {lab_pin.sym} 0 1330 0 1 {name=l116 lab=OUTP}
T {2.4 k, zero near the integrate second pole} -20 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1300 0 0 {name=Rzerom w=1u l=6u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1270 0 1 {name=l117 lab=ZEROM}
C {lab_pin.sym} 400 1330 0 1 {name=l118 lab=OUTM}
T {2.4 k nulling resistor} 380 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=Mdetect l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l119 lab=AVDD}
C {lab_pin.sym} 780 1300 0 0 {name=l120 lab=IBP}
C {lab_pin.sym} 820 1330 0 1 {name=l121 lab=PRESENT}
C {lab_pin.sym} 820 1300 0 1 {name=l122 lab=AVDD}
T {holds PRESENT near AVDD while IBP flows} 780 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1300 0 0 {name=Rdetect w=0.5u l=150u model=rhigh body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1270 0 1 {name=l123 lab=PRESENT}
C {lab_pin.sym} 1200 1330 0 1 {name=l124 lab=AVSS}
T {440 k, pulls PRESENT low in power-down} 1180 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=Minvertp l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l125 lab=AVDD}
C {lab_pin.sym} 1580 1300 0 0 {name=l126 lab=PRESENT}
C {lab_pin.sym} 1620 1330 0 1 {name=l127 lab=ABSENT}
C {lab_pin.sym} 1620 1300 0 1 {name=l128 lab=AVDD}
T {inverter, minimum size} 1580 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=Minvertn l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l129 lab=ABSENT}
C {lab_pin.sym} 1980 1300 0 0 {name=l130 lab=PRESENT}
C {lab_pin.sym} 2020 1330 0 1 {name=l131 lab=AVSS}
C {lab_pin.sym} 2020 1300 0 1 {name=l132 lab=AVSS}
T {inverter, long for little leakage} 1980 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=Mheader l=0.25u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l133 lab=AVDD}
C {lab_pin.sym} -20 1560 0 0 {name=l134 lab=ABSENT}
C {lab_pin.sym} 20 1590 0 1 {name=l135 lab=SECONDSOURCE}
C {lab_pin.sym} 20 1560 0 1 {name=l136 lab=AVDD}
T {second-stage supply switch, 8 mV drop, 90 nA off at ff_hot} -20 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1560 0 0 {name=Mrelease l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l137 lab=AVDD}
C {lab_pin.sym} 380 1560 0 0 {name=l138 lab=PRESENT}
C {lab_pin.sym} 420 1590 0 1 {name=l139 lab=VCMFB}
C {lab_pin.sym} 420 1560 0 1 {name=l140 lab=AVDD}
T {turns the CMFB loads off in power-down} 380 1610 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=INM}
C {opin.sym} -300 -260 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -240 0 0 {name=p4 lab=OUTM}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=AUXP}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=AUXM}
C {ipin.sym} -300 -180 0 0 {name=p7 lab=VCMFB}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=IBP}
C {iopin.sym} -300 -140 0 0 {name=p9 lab=IBN}
C {iopin.sym} -300 -120 0 0 {name=p10 lab=AVDD}
C {iopin.sym} -300 -100 0 0 {name=p11 lab=AVSS}
