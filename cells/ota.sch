v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Two-stage folded-cascode OTA} -1100 -640 0 0 0.5 0.5 {}
C {ipin.sym} -1100 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -1100 -280 0 0 {name=p2 lab=INM}
C {opin.sym} -1100 -260 0 0 {name=p3 lab=OUTP}
C {opin.sym} -1100 -240 0 0 {name=p4 lab=OUTM}
C {ipin.sym} -1100 -220 0 0 {name=p5 lab=AUXP}
C {ipin.sym} -1100 -200 0 0 {name=p6 lab=AUXM}
C {ipin.sym} -1100 -180 0 0 {name=p7 lab=VCMFB}
C {iopin.sym} -1100 -160 0 0 {name=p8 lab=IBP}
C {iopin.sym} -1100 -140 0 0 {name=p9 lab=IBN}
C {iopin.sym} -1100 -120 0 0 {name=p10 lab=AVDD}
C {iopin.sym} -1100 -100 0 0 {name=p11 lab=AVSS}
N 1000 -420 1000 -450 {lab=AVDD}
N 1000 -450 1000 -500 {lab=AVDD}
N 1320 -420 1320 -450 {lab=AVDD}
N 1320 -450 1320 -500 {lab=AVDD}
N 1000 -390 1000 -360 {lab=TOPP}
N 1320 -390 1320 -360 {lab=TOPP}
N 1000 -360 1060 -360 {lab=TOPP}
N 1060 -360 1160 -360 {lab=TOPP}
N 1160 -360 1320 -360 {lab=TOPP}
N 1320 -360 1440 -360 {lab=TOPP}
N 1160 -360 1160 -330 {lab=TOPP}
N 1160 -270 1160 -210 {lab=STAGEP}
N 1160 -210 1160 -150 {lab=STAGEP}
N 1160 -90 1160 -40 {lab=FOLDP}
N 1160 -40 1160 0 {lab=FOLDP}
N 1160 30 1160 60 {lab=AVSS}
N 1160 60 1160 300 {lab=AVSS}
N 1160 -40 1220 -40 {lab=FOLDP}
N 1220 -40 1520 -40 {lab=FOLDP}
N 1520 -300 1520 -330 {lab=TAIL}
N 1520 -330 1520 -360 {lab=TAIL}
N 1520 -270 1520 -40 {lab=FOLDP}
N 1560 -300 1600 -300 {lab=INP}
N 1440 -360 1440 70 {lab=TOPP}
N 1440 130 1440 160 {lab=AUXTAIL}
N 640 -240 640 -270 {lab=SECONDSOURCE}
N 640 -270 700 -270 {lab=SECONDSOURCE}
N 1160 -210 1000 -210 {lab=STAGEP}
N 1000 -210 880 -210 {lab=STAGEP}
N 880 -210 680 -210 {lab=STAGEP}
N 640 -180 640 -60 {lab=OUTP}
N 640 -60 640 0 {lab=OUTP}
N 640 30 640 60 {lab=AVSS}
N 640 60 640 300 {lab=AVSS}
N 880 -210 880 -330 {lab=STAGEP}
N 880 -330 400 -330 {lab=STAGEP}
N 400 -330 400 -270 {lab=STAGEP}
N 400 -210 400 -190 {lab=ZEROP}
N 400 -190 400 -170 {lab=ZEROP}
N 400 -110 400 -60 {lab=OUTP}
N 400 -60 640 -60 {lab=OUTP}
N 400 -60 320 -60 {lab=OUTP}
N 2600 -420 2600 -450 {lab=AVDD}
N 2600 -450 2600 -500 {lab=AVDD}
N 2280 -420 2280 -450 {lab=AVDD}
N 2280 -450 2280 -500 {lab=AVDD}
N 2600 -390 2600 -360 {lab=TOPM}
N 2280 -390 2280 -360 {lab=TOPM}
N 2600 -360 2480 -360 {lab=TOPM}
N 2480 -360 2440 -360 {lab=TOPM}
N 2440 -360 2280 -360 {lab=TOPM}
N 2280 -360 2160 -360 {lab=TOPM}
N 2440 -360 2440 -330 {lab=TOPM}
N 2440 -270 2440 -210 {lab=STAGEM}
N 2440 -210 2440 -150 {lab=STAGEM}
N 2440 -90 2440 -40 {lab=FOLDM}
N 2440 -40 2440 0 {lab=FOLDM}
N 2440 30 2440 60 {lab=AVSS}
N 2440 60 2440 300 {lab=AVSS}
N 2440 -40 2320 -40 {lab=FOLDM}
N 2320 -40 2080 -40 {lab=FOLDM}
N 2080 -300 2080 -330 {lab=TAIL}
N 2080 -330 2080 -360 {lab=TAIL}
N 2080 -270 2080 -40 {lab=FOLDM}
N 2040 -300 2000 -300 {lab=INM}
N 2160 -360 2160 70 {lab=TOPM}
N 2160 130 2160 160 {lab=AUXTAIL}
N 2960 -240 2960 -270 {lab=SECONDSOURCE}
N 2960 -270 2900 -270 {lab=SECONDSOURCE}
N 2440 -210 2540 -210 {lab=STAGEM}
N 2540 -210 2720 -210 {lab=STAGEM}
N 2720 -210 2920 -210 {lab=STAGEM}
N 2960 -180 2960 -60 {lab=OUTM}
N 2960 -60 2960 0 {lab=OUTM}
N 2960 30 2960 60 {lab=AVSS}
N 2960 60 2960 300 {lab=AVSS}
N 2720 -210 2720 -330 {lab=STAGEM}
N 2720 -330 3200 -330 {lab=STAGEM}
N 3200 -330 3200 -270 {lab=STAGEM}
N 3200 -210 3200 -190 {lab=ZEROM}
N 3200 -190 3200 -170 {lab=ZEROM}
N 3200 -110 3200 -60 {lab=OUTM}
N 3200 -60 2960 -60 {lab=OUTM}
N 3200 -60 3280 -60 {lab=OUTM}
N 1800 -420 1800 -450 {lab=AVDD}
N 1800 -450 1800 -500 {lab=AVDD}
N 1800 -390 1800 -360 {lab=TAIL}
N 1520 -360 1800 -360 {lab=TAIL}
N 1800 -360 1840 -360 {lab=TAIL}
N 1840 -360 2080 -360 {lab=TAIL}
N 1440 160 1800 160 {lab=AUXTAIL}
N 1800 160 1860 160 {lab=AUXTAIL}
N 1860 160 2160 160 {lab=AUXTAIL}
N 1800 160 1800 190 {lab=AUXTAIL}
N 1800 220 1800 250 {lab=AVSS}
N 1800 250 1800 300 {lab=AVSS}
N -680 -420 -680 -450 {lab=AVDD}
N -680 -450 -680 -500 {lab=AVDD}
N -680 -390 -680 -360 {lab=IBP}
N -680 -360 -740 -360 {lab=IBP}
N -740 -360 -740 -420 {lab=IBP}
N -740 -420 -720 -420 {lab=IBP}
N -680 -360 -620 -360 {lab=IBP}
N -680 30 -680 60 {lab=AVSS}
N -680 60 -680 300 {lab=AVSS}
N -680 0 -680 -30 {lab=IBN}
N -680 -30 -740 -30 {lab=IBN}
N -740 -30 -740 30 {lab=IBN}
N -740 30 -720 30 {lab=IBN}
N -680 -30 -620 -30 {lab=IBN}
N -480 -420 -480 -450 {lab=AVDD}
N -480 -450 -480 -500 {lab=AVDD}
N -480 -390 -480 -240 {lab=CASCN}
N -480 -240 -480 -180 {lab=CASCN}
N -480 -180 -480 -150 {lab=CASCN}
N -480 -180 -540 -180 {lab=CASCN}
N -540 -180 -540 -120 {lab=CASCN}
N -540 -120 -520 -120 {lab=CASCN}
N -480 -240 -420 -240 {lab=CASCN}
N -480 -90 -480 -30 {lab=REFN}
N -480 -30 -480 0 {lab=REFN}
N -480 -30 -510 -30 {lab=REFN}
N -510 -30 -540 -30 {lab=REFN}
N -540 -30 -540 30 {lab=REFN}
N -540 30 -520 30 {lab=REFN}
N -480 30 -480 60 {lab=AVSS}
N -480 60 -480 300 {lab=AVSS}
N -280 -420 -280 -450 {lab=AVDD}
N -280 -450 -280 -500 {lab=AVDD}
N -280 -390 -280 -360 {lab=REFP}
N -280 -360 -280 -80 {lab=REFP}
N -280 -360 -310 -360 {lab=REFP}
N -310 -360 -340 -360 {lab=REFP}
N -340 -360 -340 -420 {lab=REFP}
N -340 -420 -320 -420 {lab=REFP}
N -280 -20 -280 40 {lab=CASCP}
N -280 40 -280 130 {lab=CASCP}
N -280 40 -220 40 {lab=CASCP}
N -280 160 -280 190 {lab=AVSS}
N -280 190 -280 300 {lab=AVSS}
N 3900 -420 3900 -450 {lab=AVDD}
N 3900 -450 3900 -500 {lab=AVDD}
N 3900 -390 3900 -300 {lab=PRESENT}
N 3900 -300 3900 170 {lab=PRESENT}
N 3900 230 3900 300 {lab=AVSS}
N 3900 -300 3950 -300 {lab=PRESENT}
N 3950 -300 4000 -300 {lab=PRESENT}
N 4000 -300 4260 -300 {lab=PRESENT}
N 4060 -420 4060 -450 {lab=AVDD}
N 4060 -450 4060 -500 {lab=AVDD}
N 4000 -300 4000 -420 {lab=PRESENT}
N 4000 -420 4020 -420 {lab=PRESENT}
N 4060 -390 4060 -360 {lab=VCMFB}
N 4060 -360 4120 -360 {lab=VCMFB}
N 4300 -420 4300 -450 {lab=AVDD}
N 4300 -450 4300 -500 {lab=AVDD}
N 4300 30 4300 60 {lab=AVSS}
N 4300 60 4300 300 {lab=AVSS}
N 4260 -420 4260 -300 {lab=PRESENT}
N 4260 -300 4260 30 {lab=PRESENT}
N 4300 -390 4300 -240 {lab=ABSENT}
N 4300 -240 4300 0 {lab=ABSENT}
N 4300 -240 4350 -240 {lab=ABSENT}
N 4350 -240 4400 -240 {lab=ABSENT}
N 4400 -240 4400 -420 {lab=ABSENT}
N 4400 -420 4420 -420 {lab=ABSENT}
N 4460 -420 4460 -450 {lab=AVDD}
N 4460 -450 4460 -500 {lab=AVDD}
N 4460 -390 4460 -360 {lab=SECONDSOURCE}
N 4460 -360 4520 -360 {lab=SECONDSOURCE}
N -820 -500 -680 -500 {lab=AVDD}
N -680 -500 -480 -500 {lab=AVDD}
N -480 -500 -280 -500 {lab=AVDD}
N -280 -500 1000 -500 {lab=AVDD}
N 1000 -500 1320 -500 {lab=AVDD}
N 1320 -500 1800 -500 {lab=AVDD}
N 1800 -500 2280 -500 {lab=AVDD}
N 2280 -500 2600 -500 {lab=AVDD}
N 2600 -500 3900 -500 {lab=AVDD}
N 3900 -500 4060 -500 {lab=AVDD}
N 4060 -500 4300 -500 {lab=AVDD}
N 4300 -500 4460 -500 {lab=AVDD}
N -820 300 -680 300 {lab=AVSS}
N -680 300 -480 300 {lab=AVSS}
N -480 300 -280 300 {lab=AVSS}
N -280 300 640 300 {lab=AVSS}
N 640 300 1160 300 {lab=AVSS}
N 1160 300 1800 300 {lab=AVSS}
N 1800 300 2440 300 {lab=AVSS}
N 2440 300 2960 300 {lab=AVSS}
N 2960 300 3900 300 {lab=AVSS}
N 3900 300 4300 300 {lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -420 0 0 {name=Mloadfixp l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -420 0 1 {name=Mloadcmp l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -300 0 0 {name=Mcascpp l=0.5u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -120 0 0 {name=Mcascnp l=0.5u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 30 0 0 {name=Msinkp l=2u w=200u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -300 0 1 {name=Minp l=0.5u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 100 0 0 {name=Mauxp l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -210 0 1 {name=Moutp l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 30 0 0 {name=Msecondp l=2u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 -240 0 0 {name=Cmillerp model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 -140 0 1 {name=Rzerop w=1u l=6u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -420 0 1 {name=Mloadfixm l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -420 0 0 {name=Mloadcmm l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -300 0 1 {name=Mcascpm l=0.5u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 -120 0 1 {name=Mcascnm l=0.5u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 30 0 1 {name=Msinkm l=2u w=200u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -300 0 0 {name=Minm l=0.5u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 100 0 1 {name=Mauxm l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -210 0 0 {name=Moutm l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 30 0 1 {name=Msecondm l=2u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3200 -240 0 1 {name=Cmillerm model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3200 -140 0 0 {name=Rzerom w=1u l=6u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -420 0 0 {name=Mtail l=1u w=180u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 220 0 0 {name=Mauxtail l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -420 0 0 {name=Mbiasp l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 30 0 0 {name=Mbiasn l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -420 0 0 {name=Mcascnfeed l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -120 0 0 {name=Mcascnref l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 30 0 0 {name=Mcascnbottom l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -420 0 0 {name=Mcascpref l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -280 -50 0 0 {name=Rcascp w=0.5u l=340u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 160 0 0 {name=Mcascpfeed l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 -420 0 0 {name=Mdetect l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 3900 200 0 1 {name=Rdetect w=0.5u l=150u model=rhigh body=AVSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 -420 0 0 {name=Mrelease l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 -420 0 0 {name=Minvertp l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 30 0 0 {name=Minvertn l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4440 -420 0 0 {name=Mheader l=0.25u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -420 0 0 {name=l1 lab=IBP}
C {lab_pin.sym} 1360 -420 0 1 {name=l2 lab=VCMFB}
C {lab_wire.sym} 1060 -360 0 0 {name=l3 lab=TOPP}
C {lab_pin.sym} 1120 -300 0 0 {name=l4 lab=CASCP}
C {lab_pin.sym} 1160 -300 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 1120 -120 0 0 {name=l6 lab=CASCN}
C {lab_pin.sym} 1160 -120 0 1 {name=l7 lab=AVSS}
C {lab_wire.sym} 1000 -210 0 0 {name=l8 lab=STAGEP}
C {lab_pin.sym} 1120 30 0 0 {name=l9 lab=IBN}
C {lab_wire.sym} 1220 -40 0 0 {name=l10 lab=FOLDP}
C {lab_pin.sym} 1600 -300 0 1 {name=l11 lab=INP}
C {lab_pin.sym} 1400 100 0 0 {name=l12 lab=AUXP}
C {lab_pin.sym} 1440 100 0 1 {name=l13 lab=AVSS}
C {lab_pin.sym} 640 -210 0 0 {name=l14 lab=AVDD}
C {lab_pin.sym} 700 -270 0 1 {name=l15 lab=SECONDSOURCE}
C {lab_pin.sym} 600 30 0 0 {name=l16 lab=IBN}
C {lab_wire.sym} 400 -190 0 0 {name=l17 lab=ZEROP}
C {lab_pin.sym} 320 -60 0 0 {name=l18 lab=OUTP}
C {lab_pin.sym} 2640 -420 0 1 {name=l19 lab=IBP}
C {lab_pin.sym} 2240 -420 0 0 {name=l20 lab=VCMFB}
C {lab_wire.sym} 2480 -360 0 0 {name=l21 lab=TOPM}
C {lab_pin.sym} 2480 -300 0 1 {name=l22 lab=CASCP}
C {lab_pin.sym} 2440 -300 0 0 {name=l23 lab=AVDD}
C {lab_pin.sym} 2480 -120 0 1 {name=l24 lab=CASCN}
C {lab_pin.sym} 2440 -120 0 0 {name=l25 lab=AVSS}
C {lab_wire.sym} 2540 -210 0 0 {name=l26 lab=STAGEM}
C {lab_pin.sym} 2480 30 0 1 {name=l27 lab=IBN}
C {lab_wire.sym} 2320 -40 0 0 {name=l28 lab=FOLDM}
C {lab_pin.sym} 2000 -300 0 0 {name=l29 lab=INM}
C {lab_pin.sym} 2200 100 0 1 {name=l30 lab=AUXM}
C {lab_pin.sym} 2160 100 0 0 {name=l31 lab=AVSS}
C {lab_pin.sym} 2960 -210 0 1 {name=l32 lab=AVDD}
C {lab_pin.sym} 2900 -270 0 0 {name=l33 lab=SECONDSOURCE}
C {lab_pin.sym} 3000 30 0 1 {name=l34 lab=IBN}
C {lab_wire.sym} 3200 -190 0 0 {name=l35 lab=ZEROM}
C {lab_pin.sym} 3280 -60 0 1 {name=l36 lab=OUTM}
C {lab_pin.sym} 1760 -420 0 0 {name=l37 lab=IBP}
C {lab_wire.sym} 1840 -360 0 0 {name=l38 lab=TAIL}
C {lab_pin.sym} 1760 220 0 0 {name=l39 lab=IBN}
C {lab_wire.sym} 1860 160 0 0 {name=l40 lab=AUXTAIL}
C {lab_pin.sym} -620 -360 0 1 {name=l41 lab=IBP}
C {lab_pin.sym} -620 -30 0 1 {name=l42 lab=IBN}
C {lab_pin.sym} -520 -420 0 0 {name=l43 lab=IBP}
C {lab_pin.sym} -420 -240 0 1 {name=l44 lab=CASCN}
C {lab_pin.sym} -480 -120 0 1 {name=l45 lab=AVSS}
C {lab_wire.sym} -510 -30 0 0 {name=l46 lab=REFN}
C {lab_wire.sym} -310 -360 0 0 {name=l47 lab=REFP}
C {lab_pin.sym} -220 40 0 1 {name=l48 lab=CASCP}
C {lab_pin.sym} -320 160 0 0 {name=l49 lab=IBN}
C {lab_pin.sym} 3860 -420 0 0 {name=l50 lab=IBP}
C {lab_wire.sym} 3950 -300 0 0 {name=l51 lab=PRESENT}
C {lab_pin.sym} 4120 -360 0 1 {name=l52 lab=VCMFB}
C {lab_wire.sym} 4350 -240 0 0 {name=l53 lab=ABSENT}
C {lab_pin.sym} 4520 -360 0 1 {name=l54 lab=SECONDSOURCE}
C {lab_pin.sym} -820 -500 0 0 {name=l55 lab=AVDD}
C {lab_pin.sym} -820 300 0 0 {name=l56 lab=AVSS}
T {fixed share, 4.7 uA, about a quarter
of the load, so that the CMFB
covers sink and tail mismatch} 900 -450 0 1 0.2 0.2 {}
T {CMFB share, 13.5 uA, 5x the cmfb
diode, short for a fast VCMFB} 1365 -405 0 0 0.2 0.2 {}
T {PMOS cascode, 12.9 uA,
small for less STAGE
capacitance} 1240 -320 0 0 0.2 0.2 {}
T {NMOS cascode, 12.9 uA,
short for the folding pole} 1240 -140 0 0 0.2 0.2 {}
T {folding sink, 126 uA,
L = 2u for ro} 1240 10 0 0 0.2 0.2 {}
T {input pair, 113 uA a side,
gm/ID = 19 for a low VSG
at ss_cold} 1540 -255 0 0 0.2 0.2 {}
T {auxiliary pair, 5.2 uA a side, narrow
for gm a 32nd of the main pair} 1510 85 0 0 0.2 0.2 {}
T {second stage, 81 uA,
gm sets the second pole} 690 -190 0 0 0.2 0.2 {}
T {second stage load, 14 units,
81 uA at VCM} 710 10 0 0 0.2 0.2 {}
T {Miller cap, 5 pF, bottom
plate on the resistor} 385 -300 0 1 0.2 0.2 {}
T {1.6 k, LHP zero
near 46 MHz} 420 -150 0 0 0.2 0.2 {}
T {fixed share, 4.7 uA} 2700 -450 0 0 0.2 0.2 {}
T {CMFB share, 13.5 uA} 2235 -405 0 1 0.2 0.2 {}
T {PMOS cascode, 12.9 uA} 2360 -320 0 1 0.2 0.2 {}
T {NMOS cascode, 12.9 uA} 2360 -140 0 1 0.2 0.2 {}
T {folding sink, 126 uA} 2360 10 0 1 0.2 0.2 {}
T {well on TAIL, no body effect} 2060 -255 0 1 0.2 0.2 {}
T {long channel, gate near VCM} 2090 85 0 1 0.2 0.2 {}
T {second stage, 81 uA} 2910 -190 0 1 0.2 0.2 {}
T {second stage load, L = 2u for ro} 2890 10 0 1 0.2 0.2 {}
T {Miller cap, 5 pF} 3215 -300 0 0 0.2 0.2 {}
T {1.6 k nulling resistor} 3180 -150 0 1 0.2 0.2 {}
T {tail, 226 uA} 1870 -440 0 0 0.2 0.2 {}
T {auxiliary tail, 10.4 uA, so the
autozero nulls 6 mV at tt, 4 at ss_cold} 1870 210 0 0 0.2 0.2 {}
T {Bias and cascode references} -760 -580 0 0 0.3 0.3 {}
T {IBP diode,
10 uA} -755 -440 0 1 0.2 0.2 {}
T {IBN diode,
10 uA} -755 10 0 1 0.2 0.2 {}
T {half unit, 2.6 uA
into the replica} -470 -320 0 0 0.2 0.2 {}
T {replica near the cascode's
current density} -555 -160 0 1 0.2 0.2 {}
T {half unit, holds the sink VDS
at the IBN diode VGS} -470 75 0 0 0.2 0.2 {}
T {replica near the cascode's
current density} -210 -440 0 0 0.2 0.2 {}
T {173 k, about 0.2 V
of load VSD} -190 -75 0 0 0.2 0.2 {}
T {quarter unit, 1.2 uA, small
for power-down leakage} -210 150 0 0 0.2 0.2 {}
T {Power-down detector} 3840 -580 0 0 0.3 0.3 {}
T {2.4 uA, holds PRESENT near
AVDD while IBP flows} 3810 -440 0 1 0.2 0.2 {}
T {486 k, pulls PRESENT
low in power-down} 3915 170 0 0 0.2 0.2 {}
T {turns the CMFB loads
off in power-down} 4070 -345 0 0 0.2 0.2 {}
T {inverter,
minimum size} 4310 -375 0 0 0.2 0.2 {}
T {inverter, long
for little leakage} 4370 20 0 0 0.2 0.2 {}
T {second-stage supply switch,
162 uA, 8 mV drop,
90 nA off at ff_hot} 4530 -440 0 0 0.2 0.2 {}
