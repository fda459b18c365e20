v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=Rsensep w=0.5u l=150u model=rhigh body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=SENSE}
T {440 k average, costs 0.5 dB of OTA gain} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=Rsensem w=0.5u l=150u model=rhigh body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l3 lab=OUTM}
C {lab_pin.sym} 400 30 0 1 {name=l4 lab=SENSE}
T {440 k average} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=Cbypassp model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l5 lab=SENSE}
C {lab_pin.sym} 800 30 0 1 {name=l6 lab=OUTP}
T {0.2 pF, keeps the sense pole-zero pair small} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cbypassm model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l7 lab=SENSE}
C {lab_pin.sym} 1200 30 0 1 {name=l8 lab=OUTM}
T {0.2 pF bypass} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mbiasp l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=IBP}
C {lab_pin.sym} 1620 30 0 1 {name=l11 lab=IBP}
C {lab_pin.sym} 1620 0 0 1 {name=l12 lab=AVDD}
T {IBP diode, two 4u/1u units at 5 uA} 1580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Mfeed l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l13 lab=AVDD}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=IBP}
C {lab_pin.sym} 2020 30 0 1 {name=l15 lab=BIASN}
C {lab_pin.sym} 2020 0 0 1 {name=l16 lab=AVDD}
T {half unit, 2.5 uA into the tail reference} 1980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Mbiasn l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=BIASN}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=BIASN}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=AVSS}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=AVSS}
T {tail reference, half the tail} -20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=Mtail l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=BIASN}
C {lab_pin.sym} 420 290 0 1 {name=l23 lab=AVSS}
C {lab_pin.sym} 420 260 0 1 {name=l24 lab=AVSS}
T {tail, 5 uA, small for power-down leakage} 380 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=Msense l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l25 lab=VCMFB}
C {lab_pin.sym} 780 260 0 0 {name=l26 lab=SENSE}
C {lab_pin.sym} 820 290 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 820 260 0 1 {name=l28 lab=AVSS}
T {pair, small gate to load SENSE lightly} 780 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=Mref l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l29 lab=MIRROR}
C {lab_pin.sym} 1180 260 0 0 {name=l30 lab=VCM}
C {lab_pin.sym} 1220 290 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 1220 260 0 1 {name=l32 lab=AVSS}
T {pair, reference side} 1180 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=Mdiode l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l33 lab=AVDD}
C {lab_pin.sym} 1580 260 0 0 {name=l34 lab=VCMFB}
C {lab_pin.sym} 1620 290 0 1 {name=l35 lab=VCMFB}
C {lab_pin.sym} 1620 260 0 1 {name=l36 lab=AVDD}
T {2.5 uA, the OTA loads mirror it 1:2} 1580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 260 0 0 {name=Mdummy l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l37 lab=AVDD}
C {lab_pin.sym} 1980 260 0 0 {name=l38 lab=MIRROR}
C {lab_pin.sym} 2020 290 0 1 {name=l39 lab=MIRROR}
C {lab_pin.sym} 2020 260 0 1 {name=l40 lab=AVDD}
T {balances the pair's drains} 1980 310 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=OUTM}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=VCM}
C {opin.sym} -300 -240 0 0 {name=p4 lab=VCMFB}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=IBP}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=AVDD}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=AVSS}
