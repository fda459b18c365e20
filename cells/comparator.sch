v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} -400 -200 0 0 0.5 0.5 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -80 0 0 {name=p2 lab=INM}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=CLK}
C {opin.sym} -380 -40 0 0 {name=p4 lab=OUTP}
C {opin.sym} -380 -20 0 0 {name=p5 lab=OUTM}
C {iopin.sym} -400 0 0 0 {name=p6 lab=AVDD}
C {iopin.sym} -400 20 0 0 {name=p7 lab=AVSS}
C {iopin.sym} -400 40 0 0 {name=p8 lab=DVDD}
C {iopin.sym} -400 60 0 0 {name=p9 lab=DVSS}
N 60 -220 160 -220 {lab=AVDD}
N 160 -220 400 -220 {lab=AVDD}
N 400 -220 580 -220 {lab=AVDD}
N 580 -220 820 -220 {lab=AVDD}
N 820 -220 1000 -220 {lab=AVDD}
N 1000 -220 1240 -220 {lab=AVDD}
N 160 -130 160 -220 {lab=AVDD}
N 160 -100 160 -130 {lab=AVDD}
N 400 -130 400 -220 {lab=AVDD}
N 400 -100 400 -130 {lab=AVDD}
N 580 -130 580 -220 {lab=AVDD}
N 580 -100 580 -130 {lab=AVDD}
N 820 -130 820 -220 {lab=AVDD}
N 820 -100 820 -130 {lab=AVDD}
N 1000 -130 1000 -220 {lab=AVDD}
N 1000 -100 1000 -130 {lab=AVDD}
N 1240 -130 1240 -220 {lab=AVDD}
N 1240 -100 1240 -130 {lab=AVDD}
N 60 480 700 480 {lab=AVSS}
N 700 410 700 480 {lab=AVSS}
N 700 380 700 410 {lab=AVSS}
N 580 -70 580 -30 {lab=X1}
N 580 -30 580 30 {lab=X1}
N 820 -70 820 -10 {lab=X2}
N 820 -10 820 30 {lab=X2}
N 620 -100 640 -100 {lab=X2}
N 640 -100 640 -10 {lab=X2}
N 640 -10 640 60 {lab=X2}
N 640 60 620 60 {lab=X2}
N 780 -100 760 -100 {lab=X1}
N 760 -100 760 -30 {lab=X1}
N 760 -30 760 60 {lab=X1}
N 760 60 780 60 {lab=X1}
N 580 -30 760 -30 {lab=X1}
N 820 -10 640 -10 {lab=X2}
N 400 -70 400 -30 {lab=X1}
N 400 -30 580 -30 {lab=X1}
N 400 -30 400 30 {lab=X1}
N 240 -30 400 -30 {lab=X1}
N 240 -30 240 30 {lab=X1}
N 1000 -70 1000 -10 {lab=X2}
N 1000 -10 820 -10 {lab=X2}
N 1000 -10 1000 30 {lab=X2}
N 1160 -10 1000 -10 {lab=X2}
N 1160 -10 1160 30 {lab=X2}
N 160 -70 160 140 {lab=A1}
N 160 140 580 140 {lab=A1}
N 580 90 580 140 {lab=A1}
N 580 140 580 190 {lab=A1}
N 1240 -70 1240 140 {lab=A2}
N 1240 140 820 140 {lab=A2}
N 820 90 820 140 {lab=A2}
N 820 140 820 190 {lab=A2}
N 580 250 580 290 {lab=T}
N 580 290 700 290 {lab=T}
N 820 250 820 290 {lab=T}
N 820 290 700 290 {lab=T}
N 700 290 700 350 {lab=T}
N 540 220 460 220 {lab=INP}
N 860 220 940 220 {lab=INM}
N 660 380 600 380 {lab=CLK}
N 1480 -100 1460 -100 {lab=X1}
N 1460 -100 1460 -20 {lab=X1}
N 1460 -20 1460 60 {lab=X1}
N 1460 60 1480 60 {lab=X1}
N 1400 -20 1460 -20 {lab=X1}
N 1520 -70 1520 -20 {lab=Y1}
N 1520 -20 1520 30 {lab=Y1}
N 1520 -130 1520 -160 {lab=X2}
N 1520 -160 1580 -160 {lab=X2}
N 1520 60 1520 90 {lab=AVSS}
N 1480 260 1460 260 {lab=X2}
N 1460 260 1460 340 {lab=X2}
N 1460 340 1460 420 {lab=X2}
N 1460 420 1480 420 {lab=X2}
N 1400 340 1460 340 {lab=X2}
N 1520 290 1520 340 {lab=Y2}
N 1520 340 1520 390 {lab=Y2}
N 1520 230 1520 200 {lab=X1}
N 1520 200 1580 200 {lab=X1}
N 1520 420 1520 450 {lab=AVSS}
N 1520 -20 1660 -20 {lab=Y1}
N 1520 340 1660 340 {lab=Y2}
N 1740 -20 1800 -20 {lab=Z1}
N 1800 -20 1800 -40 {lab=Z1}
N 1800 -40 1860 -40 {lab=Z1}
N 1740 340 1800 340 {lab=Z2}
N 1800 340 1800 320 {lab=Z2}
N 1800 320 1860 320 {lab=Z2}
N 1980 -20 2020 -20 {lab=OUTP}
N 2020 -20 2100 -20 {lab=OUTP}
N 2100 -20 2180 -20 {lab=OUTP}
N 2020 -20 2020 100 {lab=OUTP}
N 2020 100 1840 100 {lab=OUTP}
N 1840 100 1840 360 {lab=OUTP}
N 1840 360 1860 360 {lab=OUTP}
N 1980 340 2040 340 {lab=OUTM}
N 2040 340 2100 340 {lab=OUTM}
N 2100 340 2180 340 {lab=OUTM}
N 2040 340 2040 220 {lab=OUTM}
N 2040 220 1830 220 {lab=OUTM}
N 1830 220 1830 0 {lab=OUTM}
N 1830 0 1860 0 {lab=OUTM}
N 2100 -20 2100 0 {lab=OUTP}
N 2100 340 2100 360 {lab=OUTM}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 380 0 0 {name=MT l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 220 0 0 {name=M1 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 1 {name=M2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 1 {name=M3 l=0.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M4 l=0.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 1 {name=M5 l=0.75u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M6 l=0.75u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -100 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -100 0 1 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -100 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -100 0 1 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 60 0 0 {name=C1 model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 60 0 0 {name=C2 model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 60 0 0 {name=MD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MD1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 420 0 0 {name=MD2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=MD2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 -20 0 0 {name=xi1 VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 340 0 0 {name=xi2 VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1920 -20 0 0 {name=xu1 VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1920 340 0 0 {name=xu2 VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 240 60 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1160 60 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 30 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 390 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 60 -220 0 0 {name=l1 lab=AVDD}
C {lab_pin.sym} 60 480 0 0 {name=l2 lab=AVSS}
C {lab_pin.sym} 580 220 0 1 {name=l3 lab=AVSS}
C {lab_pin.sym} 820 220 0 0 {name=l4 lab=AVSS}
C {lab_pin.sym} 580 60 0 0 {name=l5 lab=AVSS}
C {lab_pin.sym} 820 60 0 1 {name=l6 lab=AVSS}
C {lab_wire.sym} 680 -30 0 0 {name=l7 lab=X1}
C {lab_wire.sym} 720 -10 0 0 {name=l8 lab=X2}
C {lab_pin.sym} 400 90 0 1 {name=l9 lab=AVSS}
C {lab_pin.sym} 1000 90 0 1 {name=l10 lab=AVSS}
C {lab_pin.sym} 240 90 0 1 {name=l11 lab=AVSS}
C {lab_pin.sym} 1160 90 0 1 {name=l12 lab=AVSS}
C {lab_wire.sym} 500 140 0 0 {name=l13 lab=A1}
C {lab_wire.sym} 900 140 0 0 {name=l14 lab=A2}
C {lab_pin.sym} 360 -100 0 0 {name=l15 lab=CLK}
C {lab_pin.sym} 120 -100 0 0 {name=l16 lab=CLK}
C {lab_pin.sym} 1040 -100 0 1 {name=l17 lab=CLK}
C {lab_pin.sym} 1280 -100 0 1 {name=l18 lab=CLK}
C {lab_wire.sym} 760 290 0 0 {name=l19 lab=T}
C {lab_pin.sym} 460 220 0 0 {name=l20 lab=INP}
C {lab_pin.sym} 940 220 0 1 {name=l21 lab=INM}
C {lab_pin.sym} 600 380 0 0 {name=l22 lab=CLK}
C {lab_pin.sym} 1400 -20 0 0 {name=l23 lab=X1}
C {lab_pin.sym} 1580 -160 0 1 {name=l24 lab=X2}
C {lab_pin.sym} 1520 -100 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 1520 90 0 1 {name=l26 lab=AVSS}
C {lab_pin.sym} 1400 340 0 0 {name=l27 lab=X2}
C {lab_pin.sym} 1580 200 0 1 {name=l28 lab=X1}
C {lab_pin.sym} 1520 260 0 1 {name=l29 lab=AVDD}
C {lab_pin.sym} 1520 450 0 1 {name=l30 lab=AVSS}
C {lab_wire.sym} 1600 -20 0 0 {name=l31 lab=Y1}
C {lab_wire.sym} 1600 340 0 0 {name=l32 lab=Y2}
C {lab_wire.sym} 1770 -20 0 0 {name=l33 lab=Z1}
C {lab_wire.sym} 1770 340 0 0 {name=l34 lab=Z2}
C {lab_pin.sym} 2180 -20 0 1 {name=l35 lab=OUTP}
C {lab_pin.sym} 2180 340 0 1 {name=l36 lab=OUTM}
C {lab_pin.sym} 2100 60 0 1 {name=l37 lab=DVSS}
C {lab_pin.sym} 2100 420 0 1 {name=l38 lab=DVSS}
T {clocked tail, sized for regeneration
speed at ss_cold} 810 365 0 0 0.2 0.2 {}
T {input pair, about 65 fF at
the input while integrating} 260 245 0 0 0.2 0.2 {}
T {matches M1} 980 245 0 0 0.2 0.2 {}
T {wide, so A1 and A2 stay high
enough for M1 and M2 to saturate} 260 152 0 0 0.2 0.2 {}
T {matches M3} 980 152 0 0 0.2 0.2 {}
T {Strong, so the metastable
level of X1 and X2 stays up.
L = 0.75 um raises the PMOS
threshold, which lengthens
the integration.} 415 -212 0 0 0.2 0.2 {}
T {matches M5} 840 -212 0 0 0.2 0.2 {}
T {precharge switches} 180 -212 0 0 0.2 0.2 {}
T {0.86 pF a side, set by the
100 uV noise target at 105 C} 380 100 0 0 0.2 0.2 {}
T {matches C1} 1010 105 0 0 0.2 0.2 {}
T {estimated wire load} 200 105 0 0 0.2 0.2 {}
T {The detector PMOS takes its source from the other
X node, so Y1 rises only once X2 - X1 passes a PMOS
threshold. Plain inverters fired on both sides while
X1 and X2 sank together near metastability.} 1400 -250 0 0 0.2 0.2 {}
T {mirror of the Y1 detector} 1560 470 0 0 0.2 0.2 {}
T {level restore onto DVDD} 1650 -80 0 0 0.2 0.2 {}
T {SR latch holds the decision
through the reset phase} 1830 420 0 0 0.2 0.2 {}
T {estimated wire loads} 2120 100 0 0 0.2 0.2 {}
