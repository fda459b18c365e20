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
N 100 -230 100 -400 {lab=AVDD}
N 100 -200 100 -230 {lab=AVDD}
N 100 30 100 400 {lab=AVSS}
N 100 0 100 30 {lab=AVSS}
N 60 -200 40 -200 {lab=PD}
N 40 -200 40 -100 {lab=PD}
N 40 -100 40 0 {lab=PD}
N 40 0 60 0 {lab=PD}
N -20 -100 40 -100 {lab=PD}
N 100 -170 100 -100 {lab=PDB}
N 100 -100 100 -30 {lab=PDB}
N 100 -100 180 -100 {lab=PDB}
N 400 -330 400 -400 {lab=AVDD}
N 400 -300 400 -330 {lab=AVDD}
N 400 -270 400 -210 {lab=SM}
N 400 -150 400 -100 {lab=S}
N 400 -100 400 0 {lab=S}
N 400 0 400 30 {lab=S}
N 400 0 600 0 {lab=S}
N 600 0 600 30 {lab=S}
N 400 -100 700 -100 {lab=S}
N 400 90 400 400 {lab=AVSS}
N 400 60 400 90 {lab=AVSS}
N 600 90 600 400 {lab=AVSS}
N 600 60 600 90 {lab=AVSS}
N 740 -130 740 -160 {lab=GP}
N 740 -160 800 -160 {lab=GP}
N 740 -70 740 -40 {lab=GN}
N 740 -40 800 -40 {lab=GN}
N 1000 -330 1000 -400 {lab=AVDD}
N 1000 -300 1000 -330 {lab=AVDD}
N 1300 -330 1300 -400 {lab=AVDD}
N 1300 -300 1300 -330 {lab=AVDD}
N 1040 -300 1100 -300 {lab=GP}
N 1100 -300 1260 -300 {lab=GP}
N 1000 -270 1000 -240 {lab=GP}
N 1000 -240 1100 -240 {lab=GP}
N 1100 -240 1100 -300 {lab=GP}
N 1000 -240 1000 -90 {lab=GP}
N 1000 -240 940 -240 {lab=GP}
N 1300 -270 1300 -240 {lab=GNC}
N 1300 -240 1300 -210 {lab=GNC}
N 1300 -240 1180 -240 {lab=GNC}
N 1180 -240 1180 -60 {lab=GNC}
N 1040 -60 1180 -60 {lab=GNC}
N 1180 -60 1260 -60 {lab=GNC}
N 1300 -240 1400 -240 {lab=GNC}
N 1300 -150 1300 -120 {lab=GN}
N 1300 -120 1300 -90 {lab=GN}
N 1300 -120 1240 -120 {lab=GN}
N 1240 -120 1240 100 {lab=GN}
N 1040 100 1240 100 {lab=GN}
N 1240 100 1260 100 {lab=GN}
N 1300 -120 1400 -120 {lab=GN}
N 1000 -30 1000 70 {lab=XB}
N 1300 -30 1300 70 {lab=XA}
N 1000 130 1000 170 {lab=XS}
N 1000 230 1000 290 {lab=XSF}
N 1000 350 1000 400 {lab=AVSS}
N 1000 320 1000 350 {lab=AVSS}
N 1300 130 1300 400 {lab=AVSS}
N 1300 100 1300 130 {lab=AVSS}
N 1700 -330 1700 -400 {lab=AVDD}
N 1700 -300 1700 -330 {lab=AVDD}
N 1700 -270 1700 -190 {lab=XP}
N 1700 -130 1700 -100 {lab=YP}
N 1700 -100 1700 -70 {lab=YP}
N 1660 -300 1620 -300 {lab=YP}
N 1620 -300 1620 -100 {lab=YP}
N 1620 -100 1700 -100 {lab=YP}
N 1700 -10 1700 40 {lab=ZP}
N 1700 40 1700 70 {lab=ZP}
N 1700 40 1860 40 {lab=ZP}
N 1860 40 1860 -160 {lab=ZP}
N 1860 -160 1740 -160 {lab=ZP}
N 1700 130 1700 210 {lab=XD}
N 1700 270 1700 400 {lab=AVSS}
N 1700 240 1700 270 {lab=AVSS}
N 2140 100 2200 100 {lab=GNC}
N 2200 100 2260 100 {lab=GNC}
N 2140 240 2200 240 {lab=GN}
N 2200 240 2260 240 {lab=GN}
N 2200 100 2200 60 {lab=GNC}
N 2200 240 2200 200 {lab=GN}
N 2100 130 2100 210 {lab=XO1}
N 2300 130 2300 210 {lab=XO2}
N 2100 70 2100 40 {lab=IBP_OTA}
N 2100 40 2020 40 {lab=IBP_OTA}
N 2300 70 2300 40 {lab=IBP_CMFB}
N 2300 40 2380 40 {lab=IBP_CMFB}
N 2100 270 2100 400 {lab=AVSS}
N 2100 240 2100 270 {lab=AVSS}
N 2300 270 2300 400 {lab=AVSS}
N 2300 240 2300 270 {lab=AVSS}
N 2500 -330 2500 -400 {lab=AVDD}
N 2500 -300 2500 -330 {lab=AVDD}
N 2500 -270 2500 -190 {lab=XO3}
N 2500 -130 2500 -100 {lab=IBN_OTA}
N 2500 -100 2580 -100 {lab=IBN_OTA}
N 3050 -330 3050 -400 {lab=AVDD}
N 3050 -300 3050 -330 {lab=AVDD}
N 3050 -270 3050 -200 {lab=E}
N 3050 -200 3050 -130 {lab=E}
N 3050 -200 3150 -200 {lab=E}
N 3150 -200 3150 -170 {lab=E}
N 3050 -200 2900 -200 {lab=E}
N 2900 -200 2900 -170 {lab=E}
N 3050 -70 3050 -40 {lab=AVSS}
N 3010 -100 2990 -100 {lab=AVSS}
N 2990 -100 2990 -40 {lab=AVSS}
N 2990 -40 3050 -40 {lab=AVSS}
N 3050 -40 3050 400 {lab=AVSS}
N 3150 -110 3150 -70 {lab=VREF}
N 3150 -70 3150 -30 {lab=VREF}
N 3150 -70 3230 -70 {lab=VREF}
N 3230 -70 3230 160 {lab=VREF}
N 3230 160 3350 160 {lab=VREF}
N 3350 160 3350 130 {lab=VREF}
N 3150 30 3150 400 {lab=AVSS}
N 3350 -330 3350 -400 {lab=AVDD}
N 3350 -300 3350 -330 {lab=AVDD}
N 3350 -270 3350 -230 {lab=GC}
N 3350 -230 3350 -190 {lab=GC}
N 3350 -230 3270 -230 {lab=GC}
N 3270 -230 3270 -40 {lab=GC}
N 3270 -40 3310 -40 {lab=GC}
N 3350 -230 3490 -230 {lab=GC}
N 3490 -230 3490 -40 {lab=GC}
N 3490 -40 3510 -40 {lab=GC}
N 3350 -130 3350 -100 {lab=VG}
N 3350 -100 3350 -70 {lab=VG}
N 3350 -100 3470 -100 {lab=VG}
N 3470 -100 3470 100 {lab=VG}
N 3390 100 3470 100 {lab=VG}
N 3470 100 3510 100 {lab=VG}
N 3350 -10 3350 70 {lab=DR}
N 3550 -70 3550 -400 {lab=AVDD}
N 3550 -10 3550 70 {lab=XFD}
N 3550 130 3550 180 {lab=VCMI}
N 3550 180 3550 230 {lab=VCMI}
N 3550 180 3750 180 {lab=VCMI}
N 3750 180 3750 210 {lab=VCMI}
N 3750 180 3870 180 {lab=VCMI}
N 3870 180 3870 270 {lab=VCMI}
N 3870 180 3950 180 {lab=VCMI}
N 3550 290 3550 400 {lab=AVSS}
N 3550 260 3550 290 {lab=AVSS}
N 3870 330 3870 400 {lab=AVSS}
N 3870 300 3870 330 {lab=AVSS}
N -20 -400 100 -400 {lab=AVDD}
N 100 -400 400 -400 {lab=AVDD}
N 400 -400 1000 -400 {lab=AVDD}
N 1000 -400 1300 -400 {lab=AVDD}
N 1300 -400 1700 -400 {lab=AVDD}
N 1700 -400 2500 -400 {lab=AVDD}
N 2500 -400 3050 -400 {lab=AVDD}
N 3050 -400 3350 -400 {lab=AVDD}
N 3350 -400 3550 -400 {lab=AVDD}
N -20 400 100 400 {lab=AVSS}
N 100 400 400 400 {lab=AVSS}
N 400 400 600 400 {lab=AVSS}
N 600 400 1000 400 {lab=AVSS}
N 1000 400 1300 400 {lab=AVSS}
N 1300 400 1700 400 {lab=AVSS}
N 1700 400 2100 400 {lab=AVSS}
N 2100 400 2300 400 {lab=AVSS}
N 2300 400 3050 400 {lab=AVSS}
N 3050 400 3150 400 {lab=AVSS}
N 3150 400 3550 400 {lab=AVSS}
N 3550 400 3870 400 {lab=AVSS}
N 320 570 320 540 {lab=GN}
N 320 600 320 630 {lab=AVSS}
N 620 570 620 540 {lab=VG}
N 620 600 620 630 {lab=AVSS}
N 920 630 920 660 {lab=GP}
N 920 600 920 570 {lab=AVDD}
N 1220 630 1220 660 {lab=YP}
N 1220 600 1220 570 {lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -300 0 1 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -60 0 1 {name=MC2 l=2u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1300 -180 0 0 {name=RC1 w=0.5e-6 l=75e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 100 0 1 {name=M2 l=2u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -60 0 0 {name=MC1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RS w=0.5e-6 l=23.5e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 320 0 0 {name=MPF l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 100 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -300 0 0 {name=MS1A l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -180 0 0 {name=MS1B l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 60 0 0 {name=MS2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -100 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -200 0 0 {name=MI1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=MI2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 60 0 1 {name=MP4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MP5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3890 300 0 1 {name=MP6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -300 0 0 {name=MPM l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -160 0 1 {name=MPC l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1700 -40 0 0 {name=RC2 w=0.5e-6 l=75e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 100 0 0 {name=MD2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=MD1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -300 0 0 {name=MO3 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -160 0 0 {name=MOC3 l=2u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 100 0 1 {name=MOC1 l=2u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 240 0 1 {name=MO1 l=2u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 100 0 0 {name=MOC2 l=2u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 240 0 0 {name=MO2 l=2u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3030 -300 0 0 {name=MA l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/pnpMPA.sym} 3030 -100 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=4.0e-6 l=4.0e-6 m=1}
C {sg13g2_pr/rppd.sym} 3150 -140 0 0 {name=R1 w=0.5e-6 l=288e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3150 0 0 0 {name=R2 w=0.5e-6 l=61.5e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3330 -300 0 0 {name=MR3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3350 -160 0 0 {name=RG w=0.5e-6 l=170e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3330 -40 0 0 {name=MRC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3370 100 0 1 {name=MR l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3530 -40 0 0 {name=MFC l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3530 100 0 0 {name=MF l=4u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3530 260 0 0 {name=MK l=2u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3750 240 0 0 {name=C1 model=cap_cmim w=81.0e-6 l=81.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2900 -140 0 0 {name=CE model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1700 620 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1880 620 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2060 620 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2240 620 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2420 620 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2600 620 0 0 {name=CW6 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2780 620 0 0 {name=CW7 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2960 620 0 0 {name=CW8 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3140 620 0 0 {name=CW9 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=PD}
C {lab_pin.sym} 180 -100 0 1 {name=l2 lab=PDB}
C {lab_pin.sym} 360 -300 0 0 {name=l3 lab=PD}
C {lab_pin.sym} 360 -180 0 0 {name=l4 lab=PD}
C {lab_pin.sym} 400 -180 0 1 {name=l5 lab=AVDD}
C {lab_wire.sym} 400 -240 0 0 {name=l6 lab=SM}
C {lab_wire.sym} 480 0 0 0 {name=l7 lab=S}
C {lab_pin.sym} 360 60 0 0 {name=l8 lab=GN}
C {lab_pin.sym} 640 60 0 1 {name=l9 lab=PD}
C {lab_pin.sym} 800 -160 0 1 {name=l10 lab=GP}
C {lab_pin.sym} 800 -40 0 1 {name=l11 lab=GN}
C {lab_pin.sym} 740 -100 0 1 {name=l12 lab=AVSS}
C {lab_pin.sym} 940 -240 0 0 {name=l13 lab=GP}
C {lab_pin.sym} 1400 -240 0 1 {name=l14 lab=GNC}
C {lab_pin.sym} 1400 -120 0 1 {name=l15 lab=GN}
C {lab_wire.sym} 1000 20 0 1 {name=l16 lab=XB}
C {lab_wire.sym} 1300 20 0 0 {name=l17 lab=XA}
C {lab_wire.sym} 1000 150 0 1 {name=l18 lab=XS}
C {lab_wire.sym} 1000 260 0 1 {name=l19 lab=XSF}
C {lab_pin.sym} 960 320 0 0 {name=l20 lab=PDB}
C {lab_pin.sym} 1000 -60 0 0 {name=l21 lab=AVSS}
C {lab_pin.sym} 1000 100 0 0 {name=l22 lab=AVSS}
C {lab_pin.sym} 1300 -60 0 1 {name=l23 lab=AVSS}
C {lab_wire.sym} 1700 -240 0 1 {name=l24 lab=XP}
C {lab_pin.sym} 1700 -160 0 0 {name=l25 lab=AVDD}
C {lab_wire.sym} 1650 -100 0 0 {name=l26 lab=YP}
C {lab_wire.sym} 1780 40 0 0 {name=l27 lab=ZP}
C {lab_pin.sym} 1660 100 0 0 {name=l28 lab=GNC}
C {lab_pin.sym} 1700 100 0 1 {name=l29 lab=AVSS}
C {lab_wire.sym} 1700 170 0 1 {name=l30 lab=XD}
C {lab_pin.sym} 1660 240 0 0 {name=l31 lab=GN}
C {lab_pin.sym} 2200 60 3 0 {name=l32 lab=GNC}
C {lab_pin.sym} 2200 200 3 0 {name=l33 lab=GN}
C {lab_wire.sym} 2100 170 0 1 {name=l34 lab=XO1}
C {lab_wire.sym} 2300 170 0 0 {name=l35 lab=XO2}
C {lab_pin.sym} 2020 40 0 0 {name=l36 lab=IBP_OTA}
C {lab_pin.sym} 2380 40 0 1 {name=l37 lab=IBP_CMFB}
C {lab_pin.sym} 2100 100 0 0 {name=l38 lab=AVSS}
C {lab_pin.sym} 2300 100 0 1 {name=l39 lab=AVSS}
C {lab_pin.sym} 2460 -300 0 0 {name=l40 lab=YP}
C {lab_wire.sym} 2500 -240 0 1 {name=l41 lab=XO3}
C {lab_pin.sym} 2460 -160 0 0 {name=l42 lab=ZP}
C {lab_pin.sym} 2500 -160 0 1 {name=l43 lab=AVDD}
C {lab_pin.sym} 2580 -100 0 1 {name=l44 lab=IBN_OTA}
C {lab_pin.sym} 3010 -300 0 0 {name=l45 lab=GP}
C {lab_wire.sym} 3100 -200 0 0 {name=l46 lab=E}
C {lab_pin.sym} 2900 -110 0 1 {name=l47 lab=AVSS}
C {lab_wire.sym} 3230 60 0 1 {name=l48 lab=VREF}
C {lab_pin.sym} 3310 -300 0 0 {name=l49 lab=GP}
C {lab_wire.sym} 3420 -230 0 0 {name=l50 lab=GC}
C {lab_wire.sym} 3410 -100 0 0 {name=l51 lab=VG}
C {lab_wire.sym} 3350 30 0 1 {name=l52 lab=DR}
C {lab_wire.sym} 3550 30 0 0 {name=l53 lab=XFD}
C {lab_pin.sym} 3950 180 0 1 {name=l54 lab=VCMI}
C {lab_pin.sym} 3750 270 0 1 {name=l55 lab=AVSS}
C {lab_pin.sym} 3510 260 0 0 {name=l56 lab=GN}
C {lab_pin.sym} 3910 300 0 1 {name=l57 lab=PD}
C {lab_pin.sym} 3350 -40 0 1 {name=l58 lab=AVSS}
C {lab_pin.sym} 3350 100 0 0 {name=l59 lab=AVSS}
C {lab_pin.sym} 3550 -40 0 1 {name=l60 lab=AVSS}
C {lab_pin.sym} 3550 100 0 1 {name=l61 lab=AVSS}
C {lab_pin.sym} -20 -400 0 0 {name=l62 lab=AVDD}
C {lab_pin.sym} -20 400 0 0 {name=l63 lab=AVSS}
C {lab_pin.sym} 320 540 0 1 {name=l64 lab=GN}
C {lab_pin.sym} 280 600 0 0 {name=l65 lab=PD}
C {lab_pin.sym} 320 630 0 1 {name=l66 lab=AVSS}
C {lab_pin.sym} 620 540 0 1 {name=l67 lab=VG}
C {lab_pin.sym} 580 600 0 0 {name=l68 lab=PD}
C {lab_pin.sym} 620 630 0 1 {name=l69 lab=AVSS}
C {lab_pin.sym} 920 660 0 1 {name=l70 lab=GP}
C {lab_pin.sym} 880 600 0 0 {name=l71 lab=PDB}
C {lab_pin.sym} 920 570 0 1 {name=l72 lab=AVDD}
C {lab_pin.sym} 1220 660 0 1 {name=l73 lab=YP}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=PDB}
C {lab_pin.sym} 1220 570 0 1 {name=l75 lab=AVDD}
C {lab_pin.sym} 1700 590 0 1 {name=l76 lab=GN}
C {lab_pin.sym} 1700 650 0 1 {name=l77 lab=AVSS}
C {lab_pin.sym} 1880 590 0 1 {name=l78 lab=GNC}
C {lab_pin.sym} 1880 650 0 1 {name=l79 lab=AVSS}
C {lab_pin.sym} 2060 590 0 1 {name=l80 lab=GP}
C {lab_pin.sym} 2060 650 0 1 {name=l81 lab=AVSS}
C {lab_pin.sym} 2240 590 0 1 {name=l82 lab=YP}
C {lab_pin.sym} 2240 650 0 1 {name=l83 lab=AVSS}
C {lab_pin.sym} 2420 590 0 1 {name=l84 lab=ZP}
C {lab_pin.sym} 2420 650 0 1 {name=l85 lab=AVSS}
C {lab_pin.sym} 2600 590 0 1 {name=l86 lab=IBP_OTA}
C {lab_pin.sym} 2600 650 0 1 {name=l87 lab=AVSS}
C {lab_pin.sym} 2780 590 0 1 {name=l88 lab=IBP_CMFB}
C {lab_pin.sym} 2780 650 0 1 {name=l89 lab=AVSS}
C {lab_pin.sym} 2960 590 0 1 {name=l90 lab=IBN_OTA}
C {lab_pin.sym} 2960 650 0 1 {name=l91 lab=AVSS}
C {lab_pin.sym} 3140 590 0 1 {name=l92 lab=VCMI}
C {lab_pin.sym} 3140 650 0 1 {name=l93 lab=AVSS}
T {long, leaks little when
DVDD is below AVDD} 130 -290 0 0 0.2 0.2 {}
T {inverts PD onto AVDD} 130 50 0 0 0.2 0.2 {}
T {Weak pull-up as two 10 um devices
in series, since the models stop
at L = 10 um} 470 -335 0 0 0.2 0.2 {}
T {senses the running core, strong
against MS1 at every corner} 390 130 0 1 0.2 0.2 {}
T {holds the start-up off
in power-down} 620 130 0 0 0.2 0.2 {}
T {kicks GP down
and GN up} 820 -110 0 0 0.2 0.2 {}
T {core PMOS diode,
moderate inversion} 930 -325 0 1 0.2 0.2 {}
T {cascode, L = 2 um
for low DIBL} 930 -75 0 1 0.2 0.2 {}
T {self-biased cascode, about
0.2 V on the mirror drains} 1420 -215 0 0 0.2 0.2 {}
T {K = 4 against M1} 930 85 0 1 0.2 0.2 {}
T {matches MC2 and the
output cascodes} 1350 -75 0 0 0.2 0.2 {}
T {sets 5 uA a branch at tt} 930 190 0 1 0.2 0.2 {}
T {Footer opens the M2 branch in power-down,
where the M2 stack leaked 0.25 uA at ff_hot.
Its on-resistance adds about 2 % to RS.} 1080 300 0 0 0.2 0.2 {}
T {unit NMOS, weak
inversion, L = 2 um} 1350 85 0 0 0.2 0.2 {}
T {PMOS cascode reference} 1560 -440 0 0 0.3 0.3 {}
T {PMOS unit at 5 uA} 1590 -330 0 1 0.2 0.2 {}
T {PMOS cascode, L = 2 um} 1590 -170 0 1 0.2 0.2 {}
T {cascoded unit sink that
feeds the PMOS reference} 1770 230 0 0 0.2 0.2 {}
T {10 uA into the OTA
NMOS diode} 2590 -330 0 0 0.2 0.2 {}
T {two units, 10 uA} 2590 -170 0 0 0.2 0.2 {}
T {10 uA out of the
OTA PMOS diode} 1900 120 0 0 0.2 0.2 {}
T {two units, 10 uA} 2040 290 0 0 0.2 0.2 {}
T {10 uA out of the
CMFB PMOS diode} 2390 115 0 0 0.2 0.2 {}
T {two units, 10 uA} 2340 290 0 0 0.2 0.2 {}
T {2 pF keeps E from following
GP while the solver iterates,
which stalled whole-ADC runs
on the pnp's current test.} 2830 -70 0 0 0.2 0.2 {}
T {no cascode, E sits 0.25 V
below AVDD at ss_cold} 3070 -375 0 0 0.2 0.2 {}
T {Vbe, the CTAT
part of VCMI} 3040 0 0 1 0.2 0.2 {}
T {R1 and R2 weight Vbe against
the core current, centred on
0.2 V over the corners} 3080 60 0 0 0.2 0.2 {}
T {2.5 uA, the PTAT
part of VCMI} 3370 -375 0 0 0.2 0.2 {}
T {about 0.2 V from
GC down to VG} 3365 -215 0 0 0.2 0.2 {}
T {cascode of
MR on GC} 3365 -30 0 0 0.2 0.2 {}
T {replica of MF at a
quarter of its current} 3240 180 0 0 0.2 0.2 {}
T {Both followers get cascodes on GC,
so MF and MR see the same drain
voltage whatever AVDD is. The lv
NMOS has about 20 mV/V of DIBL
even at L = 4 um.} 3620 -375 0 0 0.2 0.2 {}
T {VCMI follower,
about 5 kohm out} 3630 95 0 0 0.2 0.2 {}
T {10 uA follower load} 3530 330 0 1 0.2 0.2 {}
T {10 pF decoupling} 3660 290 0 0 0.2 0.2 {}
T {empties the VCMI
decoupling cap} 3920 330 0 0 0.2 0.2 {}
T {PD pull-downs and pull-ups, any size that settles in a few ns} 260 500 0 0 0.2 0.2 {}
T {estimated wire loads} 1680 530 0 0 0.2 0.2 {}
N 320 800 320 770 {lab=AVDD}
N 320 830 320 860 {lab=IBP_OTA}
N 620 800 620 770 {lab=AVDD}
N 620 830 620 860 {lab=IBP_CMFB}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MP7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MP8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l200 lab=AVDD}
C {lab_pin.sym} 280 800 0 0 {name=l201 lab=PDB}
C {lab_pin.sym} 320 860 0 1 {name=l202 lab=IBP_OTA}
C {lab_pin.sym} 620 770 0 1 {name=l203 lab=AVDD}
C {lab_pin.sym} 580 800 0 0 {name=l204 lab=PDB}
C {lab_pin.sym} 620 860 0 1 {name=l205 lab=IBP_CMFB}
T {hold the OTA's and the CMFB's PMOS mirror gates at AVDD in power-down:
left floating, the leakage of MOC1 and MOC2 sets about 0.17 V of VSG,
and the OTA's 180 um tail mirrors it 22 times (3.1 uA at ff_hot)} 260 880 0 0 0.2 0.2 {}
