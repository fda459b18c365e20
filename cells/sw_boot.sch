v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 60 0 0 {name=Mmain w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 30 0 1 {name=l1 lab=A}
C {lab_pin.sym} 60 60 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 100 90 0 1 {name=l3 lab=B}
C {lab_pin.sym} 100 60 0 1 {name=l4 lab=AVSS}
T {8 um in four fingers for 300 ohm at ss_cold} 20 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 0 {name=Mtrack w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=REF}
C {lab_pin.sym} 400 60 0 0 {name=l6 lab=GATE}
C {lab_pin.sym} 440 90 0 1 {name=l7 lab=BOTTOM}
C {lab_pin.sym} 440 60 0 1 {name=l8 lab=AVSS}
T {weak, so the boost rises slowly enough for B to follow A; REF is A except on undriven storage nodes} 360 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 60 0 0 {name=Mbottom w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 30 0 1 {name=l9 lab=BOTTOM}
C {lab_pin.sym} 740 60 0 0 {name=l10 lab=OFF}
C {lab_pin.sym} 780 90 0 1 {name=l11 lab=AVSS}
C {lab_pin.sym} 780 60 0 1 {name=l12 lab=AVSS}
T {wide, holds BOTTOM while TOP shares onto GATE} 700 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 60 0 0 {name=Mcharge w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l13 lab=AVDD}
C {lab_pin.sym} 1080 60 0 0 {name=l14 lab=GATE}
C {lab_pin.sym} 1120 90 0 1 {name=l15 lab=TOP}
C {lab_pin.sym} 1120 60 0 1 {name=l16 lab=TOP}
T {well on TOP, which rises above AVDD} 1040 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 60 0 0 {name=Mboost w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l17 lab=TOP}
C {lab_pin.sym} 1420 60 0 0 {name=l18 lab=PGATE}
C {lab_pin.sym} 1460 90 0 1 {name=l19 lab=GATE}
C {lab_pin.sym} 1460 60 0 1 {name=l20 lab=TOP}
T {well on TOP, wide enough for GATE to track TOP at turn-off} 1380 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 60 0 0 {name=Mkick w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 30 0 1 {name=l21 lab=PGATE}
C {lab_pin.sym} 1760 60 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 1800 90 0 1 {name=l23 lab=BOTTOM}
C {lab_pin.sym} 1800 60 0 1 {name=l24 lab=AVSS}
T {on EN, so GATE shares with TOP before OFF releases BOTTOM} 1720 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 360 0 0 {name=Mfollow w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 330 0 1 {name=l25 lab=PGATE}
C {lab_pin.sym} 60 360 0 0 {name=l26 lab=GATE}
C {lab_pin.sym} 100 390 0 1 {name=l27 lab=BOTTOM}
C {lab_pin.sym} 100 360 0 1 {name=l28 lab=AVSS}
T {holds PGATE on BOTTOM once A is above AVDD - Vth} 20 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 360 0 0 {name=Mrelease w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 330 0 1 {name=l29 lab=AVDD}
C {lab_pin.sym} 400 360 0 0 {name=l30 lab=ON}
C {lab_pin.sym} 440 390 0 1 {name=l31 lab=PGATE}
C {lab_pin.sym} 440 360 0 1 {name=l32 lab=AVDD}
T {weak, so the kick overrides it} 360 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 360 0 0 {name=Mcascode w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 330 0 1 {name=l33 lab=GATE}
C {lab_pin.sym} 740 360 0 0 {name=l34 lab=AVDD}
C {lab_pin.sym} 780 390 0 1 {name=l35 lab=ON}
C {lab_pin.sym} 780 360 0 1 {name=l36 lab=AVSS}
T {gate on AVDD keeps GATE - ON at A or less} 700 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 360 0 0 {name=Mpulldown w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 330 0 1 {name=l37 lab=ON}
C {lab_pin.sym} 1080 360 0 0 {name=l38 lab=OFF}
C {lab_pin.sym} 1120 390 0 1 {name=l39 lab=AVSS}
C {lab_pin.sym} 1120 360 0 1 {name=l40 lab=AVSS}
T {discharges GATE through Mcascode} 1040 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 360 0 0 {name=Mpullup w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 330 0 1 {name=l41 lab=AVDD}
C {lab_pin.sym} 1420 360 0 0 {name=l42 lab=OFF}
C {lab_pin.sym} 1460 390 0 1 {name=l43 lab=ON}
C {lab_pin.sym} 1460 360 0 1 {name=l44 lab=AVDD}
T {drives ON and precharges GATE through Mcascode} 1380 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 360 0 0 {name=Minvn w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 330 0 1 {name=l45 lab=OFF}
C {lab_pin.sym} 1760 360 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 1800 390 0 1 {name=l47 lab=AVSS}
C {lab_pin.sym} 1800 360 0 1 {name=l48 lab=AVSS}
T {long, so OFF falls after the kick} 1720 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 360 0 0 {name=Minvp w=0.3u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 330 0 1 {name=l49 lab=AVDD}
C {lab_pin.sym} 2100 360 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 2140 390 0 1 {name=l51 lab=OFF}
C {lab_pin.sym} 2140 360 0 1 {name=l52 lab=AVDD}
T {0.25 um cuts leakage when DVDD is below AVDD} 2060 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2120 60 0 0 {name=Cboot w=14u l=14u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l53 lab=TOP}
C {lab_pin.sym} 2120 90 0 1 {name=l54 lab=BOTTOM}
T {14 x 14 um, 294 fF, about six times the gate load} 2060 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 80 660 0 0 {name=Cgate C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 80 630 0 1 {name=l55 lab=GATE}
C {lab_pin.sym} 80 690 0 1 {name=l56 lab=AVSS}
T {estimated wire load} 20 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 660 0 0 {name=Ctop C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l57 lab=TOP}
C {lab_pin.sym} 420 690 0 1 {name=l58 lab=AVSS}
T {estimated wire load} 360 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 660 0 0 {name=Cbottom C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 760 630 0 1 {name=l59 lab=BOTTOM}
C {lab_pin.sym} 760 690 0 1 {name=l60 lab=AVSS}
T {estimated wire load} 700 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 660 0 0 {name=Coff C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l61 lab=OFF}
C {lab_pin.sym} 1100 690 0 1 {name=l62 lab=AVSS}
T {estimated wire load} 1040 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 660 0 0 {name=Con C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1440 630 0 1 {name=l63 lab=ON}
C {lab_pin.sym} 1440 690 0 1 {name=l64 lab=AVSS}
T {estimated wire load} 1380 710 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=AVDD}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=AVSS}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=REF}
