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
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MT l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l1 lab=T}
C {lab_pin.sym} 280 600 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 320 630 0 1 {name=l3 lab=AVSS}
C {lab_pin.sym} 320 600 0 1 {name=l4 lab=AVSS}
T {clocked tail, sized for regeneration speed at ss_cold} 360 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l5 lab=A1}
C {lab_pin.sym} -20 400 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 20 430 0 1 {name=l7 lab=T}
C {lab_pin.sym} 20 400 0 1 {name=l8 lab=AVSS}
T {input pair, about 65 fF at the input while integrating} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l9 lab=A2}
C {lab_pin.sym} 580 400 0 0 {name=l10 lab=INM}
C {lab_pin.sym} 620 430 0 1 {name=l11 lab=T}
C {lab_pin.sym} 620 400 0 1 {name=l12 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=X1}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=X2}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=A1}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=AVSS}
T {wide, so A1 and A2 stay high enough for M1 and M2 to saturate} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M4 l=0.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l17 lab=X2}
C {lab_pin.sym} 580 200 0 0 {name=l18 lab=X1}
C {lab_pin.sym} 620 230 0 1 {name=l19 lab=A2}
C {lab_pin.sym} 620 200 0 1 {name=l20 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5 l=0.75u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=X2}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=X1}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=AVDD}
T {Strong, so the metastable level of X1 and X2 stays up. L = 0.75 um raises the PMOS threshold, which lengthens the integration.} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6 l=0.75u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=X1}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=X2}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l29 lab=AVDD}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 920 30 0 1 {name=l31 lab=X1}
C {lab_pin.sym} 920 0 0 1 {name=l32 lab=AVDD}
T {precharge switches} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=AVDD}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=X2}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=AVDD}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 920 230 0 1 {name=l39 lab=A1}
C {lab_pin.sym} 920 200 0 1 {name=l40 lab=AVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l41 lab=AVDD}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 1220 230 0 1 {name=l43 lab=A2}
C {lab_pin.sym} 1220 200 0 1 {name=l44 lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=24.0e-6 l=24.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l45 lab=X1}
C {lab_pin.sym} 300 30 0 1 {name=l46 lab=AVSS}
T {0.86 pF a side, set by the 100 uV noise target at 105 C} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C2 model=cap_cmim w=24.0e-6 l=24.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l47 lab=X2}
C {lab_pin.sym} 300 230 0 1 {name=l48 lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l49 lab=Y1}
C {lab_pin.sym} 1480 200 0 0 {name=l50 lab=X1}
C {lab_pin.sym} 1520 230 0 1 {name=l51 lab=AVSS}
C {lab_pin.sym} 1520 200 0 1 {name=l52 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MD1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l53 lab=X2}
C {lab_pin.sym} 1480 0 0 0 {name=l54 lab=X1}
C {lab_pin.sym} 1520 30 0 1 {name=l55 lab=Y1}
C {lab_pin.sym} 1520 0 0 1 {name=l56 lab=AVDD}
T {The detector PMOS takes its source from the other X node, so Y1 rises only once X2 - X1 passes a PMOS threshold. Plain inverters fired on both sides while X1 and X2 sank together near metastability.} 1560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MD2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l57 lab=Y2}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=X2}
C {lab_pin.sym} 1820 230 0 1 {name=l59 lab=AVSS}
C {lab_pin.sym} 1820 200 0 1 {name=l60 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MD2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l61 lab=X1}
C {lab_pin.sym} 1780 0 0 0 {name=l62 lab=X2}
C {lab_pin.sym} 1820 30 0 1 {name=l63 lab=Y2}
C {lab_pin.sym} 1820 0 0 1 {name=l64 lab=AVDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 400 0 0 {name=xi1 VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 1460 400 0 0 {name=l65 lab=Y1}
C {lab_pin.sym} 1540 400 0 1 {name=l66 lab=Z1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 500 0 0 {name=xi2 VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 1460 500 0 0 {name=l67 lab=Y2}
C {lab_pin.sym} 1540 500 0 1 {name=l68 lab=Z2}
T {level restore onto DVDD} 1460 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1800 400 0 0 {name=xu1 VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 1740 380 0 0 {name=l69 lab=Z1}
C {lab_pin.sym} 1740 420 0 0 {name=l70 lab=OUTM}
C {lab_pin.sym} 1860 400 0 1 {name=l71 lab=OUTP}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1800 550 0 0 {name=xu2 VDD=DVDD VSS=DVSS prefix=sg13g2_}
C {lab_pin.sym} 1740 530 0 0 {name=l72 lab=Z2}
C {lab_pin.sym} 1740 570 0 0 {name=l73 lab=OUTP}
C {lab_pin.sym} 1860 550 0 1 {name=l74 lab=OUTM}
T {SR latch holds the decision through the reset phase} 1760 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 500 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l75 lab=X1}
C {lab_pin.sym} 900 530 0 1 {name=l76 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 1100 500 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 470 0 1 {name=l77 lab=X2}
C {lab_pin.sym} 1100 530 0 1 {name=l78 lab=AVSS}
C {sg13g2_pr/cap_cpara.sym} 900 700 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 670 0 1 {name=l79 lab=OUTP}
C {lab_pin.sym} 900 730 0 1 {name=l80 lab=DVSS}
C {sg13g2_pr/cap_cpara.sym} 1100 700 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 670 0 1 {name=l81 lab=OUTM}
C {lab_pin.sym} 1100 730 0 1 {name=l82 lab=DVSS}
T {estimated wire loads} 900 440 0 0 0.2 0.2 {}
T {matches M1} 660 380 0 0 0.2 0.2 {}
T {matches M3} 660 180 0 0 0.2 0.2 {}
T {matches M5} 660 -20 0 0 0.2 0.2 {}
T {matches C1} 340 180 0 0 0.2 0.2 {}
T {mirror of the Y1 detector} 1860 180 0 0 0.2 0.2 {}
