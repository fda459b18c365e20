v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=AVDD}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=AVSS}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=REF}
N -60 -300 20 -300 {lab=AVDD}
N 20 -300 320 -300 {lab=AVDD}
N 320 -300 820 -300 {lab=AVDD}
N 820 -300 1020 -300 {lab=AVDD}
N 20 -180 20 -300 {lab=AVDD}
N 320 -180 320 -300 {lab=AVDD}
N 820 -250 820 -300 {lab=AVDD}
N 1020 -250 1020 -300 {lab=AVDD}
N 20 -150 20 -180 {lab=AVDD}
N 320 -150 320 -180 {lab=AVDD}
N 1020 -220 1020 -250 {lab=AVDD}
N -60 400 20 400 {lab=AVSS}
N 20 400 320 400 {lab=AVSS}
N 320 400 1420 400 {lab=AVSS}
N 20 180 20 400 {lab=AVSS}
N 20 150 20 180 {lab=AVSS}
N 320 180 320 400 {lab=AVSS}
N 320 150 320 180 {lab=AVSS}
N 1420 230 1420 400 {lab=AVSS}
N 1420 200 1420 230 {lab=AVSS}
N -20 -150 -40 -150 {lab=EN}
N -40 -150 -40 0 {lab=EN}
N -40 0 -40 150 {lab=EN}
N -40 150 -20 150 {lab=EN}
N -120 0 -40 0 {lab=EN}
N 20 -120 20 0 {lab=OFF}
N 20 0 20 120 {lab=OFF}
N 20 0 140 0 {lab=OFF}
N 140 0 260 0 {lab=OFF}
N 280 -150 260 -150 {lab=OFF}
N 260 -150 260 0 {lab=OFF}
N 260 0 260 150 {lab=OFF}
N 260 150 280 150 {lab=OFF}
N 320 -120 320 100 {lab=ON}
N 320 100 320 120 {lab=ON}
N 320 100 420 100 {lab=ON}
N 420 100 820 100 {lab=ON}
N 820 100 820 70 {lab=ON}
N 820 -190 820 -160 {lab=TOP}
N 820 -160 820 -130 {lab=TOP}
N 820 -220 820 -190 {lab=TOP}
N 820 -100 820 -130 {lab=TOP}
N 820 -160 1420 -160 {lab=TOP}
N 1420 -160 1420 -130 {lab=TOP}
N 1420 -160 1540 -160 {lab=TOP}
N 820 -70 820 -30 {lab=GATE}
N 820 -30 820 10 {lab=GATE}
N 740 -30 820 -30 {lab=GATE}
N 780 -220 740 -220 {lab=GATE}
N 740 -220 740 -30 {lab=GATE}
N 640 -30 740 -30 {lab=GATE}
N 820 -30 900 -30 {lab=GATE}
N 900 -30 900 20 {lab=GATE}
N 900 20 980 20 {lab=GATE}
N 860 -100 1020 -100 {lab=PGATE}
N 1020 -190 1020 -100 {lab=PGATE}
N 1020 -100 1020 -40 {lab=PGATE}
N 1020 -40 1020 -10 {lab=PGATE}
N 1020 -40 1200 -40 {lab=PGATE}
N 1200 -40 1200 -10 {lab=PGATE}
N 1020 50 1020 80 {lab=BOTTOM}
N 1020 80 1200 80 {lab=BOTTOM}
N 1200 50 1200 80 {lab=BOTTOM}
N 1200 80 1420 80 {lab=BOTTOM}
N 1420 -70 1420 80 {lab=BOTTOM}
N 1420 80 1420 170 {lab=BOTTOM}
N 1420 80 1520 80 {lab=BOTTOM}
N 1520 80 1620 80 {lab=BOTTOM}
N 1620 80 1620 50 {lab=BOTTOM}
N 1620 -10 1620 -60 {lab=REF}
N 1620 -60 1680 -60 {lab=REF}
N 1800 20 1740 20 {lab=GATE}
N 1840 -10 1840 -60 {lab=A}
N 1840 -60 1920 -60 {lab=A}
N 1840 50 1840 100 {lab=B}
N 1840 100 1920 100 {lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 20 0 0 {name=Mmain w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 20 0 0 {name=Mtrack w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=Mbottom w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -220 0 0 {name=Mcharge w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -100 0 1 {name=Mboost w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 20 0 1 {name=Mkick w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 20 0 0 {name=Mfollow w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -220 0 0 {name=Mrelease w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 40 0 0 {name=Mcascode w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=Mpulldown w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=Mpullup w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=Minvn w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=Minvp w=0.3u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1420 -100 0 0 {name=Cboot w=14u l=14u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} -60 -300 0 0 {name=l1 lab=AVDD}
C {lab_pin.sym} -60 400 0 0 {name=l2 lab=AVSS}
C {lab_pin.sym} 820 40 0 1 {name=l3 lab=AVSS}
C {lab_pin.sym} 1020 20 0 1 {name=l4 lab=AVSS}
C {lab_pin.sym} 1200 20 0 0 {name=l5 lab=AVSS}
C {lab_pin.sym} 1620 20 0 1 {name=l6 lab=AVSS}
C {lab_pin.sym} 1840 20 0 1 {name=l7 lab=AVSS}
C {lab_pin.sym} -120 0 0 0 {name=l13 lab=EN}
C {lab_wire.sym} 200 0 0 0 {name=l14 lab=OFF}
C {lab_wire.sym} 560 100 0 0 {name=l15 lab=ON}
C {lab_wire.sym} 900 -160 0 0 {name=l16 lab=TOP}
C {lab_wire.sym} 680 -30 0 0 {name=l17 lab=GATE}
C {lab_pin.sym} 780 40 0 0 {name=l18 lab=AVDD}
C {lab_wire.sym} 950 -100 0 0 {name=l19 lab=PGATE}
C {lab_pin.sym} 980 -220 0 0 {name=l20 lab=ON}
C {lab_pin.sym} 1240 20 0 1 {name=l21 lab=EN}
C {lab_wire.sym} 1300 80 0 0 {name=l22 lab=BOTTOM}
C {lab_pin.sym} 1380 200 0 0 {name=l23 lab=OFF}
C {lab_pin.sym} 1580 20 0 0 {name=l24 lab=GATE}
C {lab_pin.sym} 1680 -60 0 1 {name=l25 lab=REF}
C {lab_pin.sym} 1740 20 0 0 {name=l26 lab=GATE}
C {lab_pin.sym} 1920 -60 0 1 {name=l27 lab=A}
C {lab_pin.sym} 1920 100 0 1 {name=l28 lab=B}
T {8 um in four fingers for
300 ohm at ss_cold} 1910 5 0 0 0.2 0.2 {}
T {weak, so the boost rises slowly
enough for B to follow A; REF is
A except on undriven storage nodes} 1640 130 0 0 0.2 0.2 {}
T {wide, holds BOTTOM while
TOP shares onto GATE} 1440 250 0 0 0.2 0.2 {}
T {well on TOP, which
rises above AVDD} 725 -258 0 1 0.2 0.2 {}
T {well on TOP, wide enough
for GATE to track TOP
at turn-off} 725 -128 0 1 0.2 0.2 {}
T {on EN, so GATE shares with
TOP before OFF releases BOTTOM} 1060 110 0 0 0.2 0.2 {}
T {holds PGATE on BOTTOM once
A is above AVDD - Vth} 860 130 0 0 0.2 0.2 {}
T {weak, so the kick
overrides it} 1040 -145 0 0 0.2 0.2 {}
T {gate on AVDD keeps GATE - ON
at A or less} 600 125 0 0 0.2 0.2 {}
T {discharges GATE
through Mcascode} 340 215 0 0 0.2 0.2 {}
T {drives ON and precharges
GATE through Mcascode} 340 -100 0 0 0.2 0.2 {}
T {long, so OFF falls
after the kick} 40 215 0 0 0.2 0.2 {}
T {0.25 um cuts leakage when
DVDD is below AVDD} 40 -100 0 0 0.2 0.2 {}
T {14 x 14 um, 294 fF, about
six times the gate load} 1200 -150 0 0 0.2 0.2 {}
