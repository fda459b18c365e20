v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=OUTM}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=VCM}
C {opin.sym} -300 -240 0 0 {name=p4 lab=VCMFB}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=IBP}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=AVDD}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=AVSS}
N 180 -220 320 -220 {lab=AVDD}
N 320 -220 480 -220 {lab=AVDD}
N 480 -220 900 -220 {lab=AVDD}
N 900 -220 1100 -220 {lab=AVDD}
N 320 -130 320 -220 {lab=AVDD}
N 320 -100 320 -130 {lab=AVDD}
N 480 -130 480 -220 {lab=AVDD}
N 480 -100 480 -130 {lab=AVDD}
N 900 -130 900 -220 {lab=AVDD}
N 900 -100 900 -130 {lab=AVDD}
N 1100 -130 1100 -220 {lab=AVDD}
N 1100 -100 1100 -130 {lab=AVDD}
N 180 420 400 420 {lab=AVSS}
N 400 420 900 420 {lab=AVSS}
N 400 330 400 420 {lab=AVSS}
N 400 300 400 330 {lab=AVSS}
N 900 330 900 420 {lab=AVSS}
N 900 300 900 330 {lab=AVSS}
N 320 -70 320 -40 {lab=VCMFB}
N 320 -40 320 120 {lab=VCMFB}
N 280 -100 260 -100 {lab=VCMFB}
N 260 -100 260 -40 {lab=VCMFB}
N 260 -40 320 -40 {lab=VCMFB}
N 180 -40 260 -40 {lab=VCMFB}
N 480 -70 480 -40 {lab=MIRROR}
N 480 -40 480 120 {lab=MIRROR}
N 520 -100 540 -100 {lab=MIRROR}
N 540 -100 540 -40 {lab=MIRROR}
N 540 -40 480 -40 {lab=MIRROR}
N 320 180 320 210 {lab=TAIL}
N 320 210 400 210 {lab=TAIL}
N 480 180 480 210 {lab=TAIL}
N 480 210 400 210 {lab=TAIL}
N 400 210 400 270 {lab=TAIL}
N 520 150 600 150 {lab=VCM}
N 900 -70 900 240 {lab=BIASN}
N 900 240 900 270 {lab=BIASN}
N 900 240 820 240 {lab=BIASN}
N 820 240 820 300 {lab=BIASN}
N 860 300 820 300 {lab=BIASN}
N 820 300 440 300 {lab=BIASN}
N 940 -100 1020 -100 {lab=IBP}
N 1020 -100 1060 -100 {lab=IBP}
N 1100 -70 1100 -40 {lab=IBP}
N 1100 -40 1020 -40 {lab=IBP}
N 1020 -40 1020 -100 {lab=IBP}
N 1100 -40 1180 -40 {lab=IBP}
N -380 -20 -300 -20 {lab=OUTP}
N -300 -20 -140 -20 {lab=OUTP}
N -300 -20 -300 10 {lab=OUTP}
N -140 -20 -140 10 {lab=OUTP}
N -380 320 -300 320 {lab=OUTM}
N -300 320 -140 320 {lab=OUTM}
N -300 320 -300 290 {lab=OUTM}
N -140 320 -140 290 {lab=OUTM}
N -300 70 -300 100 {lab=SENSE}
N -300 100 -140 100 {lab=SENSE}
N -140 70 -140 100 {lab=SENSE}
N -140 100 -60 100 {lab=SENSE}
N -60 100 -60 150 {lab=SENSE}
N -300 230 -300 200 {lab=SENSE}
N -300 200 -140 200 {lab=SENSE}
N -140 230 -140 200 {lab=SENSE}
N -140 200 -60 200 {lab=SENSE}
N -60 200 -60 150 {lab=SENSE}
N -60 150 280 150 {lab=SENSE}
C {sg13g2_pr/rhigh.sym} -140 40 0 0 {name=Rsensep w=0.5u l=150u model=rhigh body=AVSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -140 260 2 1 {name=Rsensem w=0.5u l=150u model=rhigh body=AVSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -300 40 2 1 {name=Cbypassp model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -300 260 0 0 {name=Cbypassm model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -100 0 0 {name=Mbiasp l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -100 0 1 {name=Mfeed l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 300 0 0 {name=Mbiasn l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 1 {name=Mtail l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=Msense l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 1 {name=Mref l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=Mdiode l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 1 {name=Mdummy l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -220 0 0 {name=l1 lab=AVDD}
C {lab_pin.sym} 180 420 0 0 {name=l2 lab=AVSS}
C {lab_pin.sym} 320 150 0 1 {name=l3 lab=AVSS}
C {lab_pin.sym} 480 150 0 0 {name=l4 lab=AVSS}
C {lab_pin.sym} 180 -40 0 0 {name=l5 lab=VCMFB}
C {lab_wire.sym} 510 -40 0 0 {name=l6 lab=MIRROR}
C {lab_wire.sym} 440 210 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 600 150 0 1 {name=l8 lab=VCM}
C {lab_wire.sym} 860 240 0 0 {name=l9 lab=BIASN}
C {lab_pin.sym} 1180 -40 0 1 {name=l10 lab=IBP}
C {lab_pin.sym} -380 -20 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} -380 320 0 0 {name=l12 lab=OUTM}
C {lab_wire.sym} 100 150 0 0 {name=l13 lab=SENSE}
T {0.29 pF, keeps the sense pole-zero pair small and the CMFB margin above 55 deg at the fast crossings} -380 -75 0 0 0.2 0.2 {}
T {440 k average, costs 0.5 dB of OTA gain} -20 0 0 0 0.2 0.2 {}
T {440 k average} -20 250 0 0 0.2 0.2 {}
T {0.29 pF bypass} -360 340 0 0 0.2 0.2 {}
T {pair, W/L = 1 for a low gm, so the
CMFB crossover stays near 2 MHz} 270 95 0 1 0.2 0.2 {}
T {pair, reference side} 540 165 0 0 0.2 0.2 {}
T {2.5 uA, the OTA loads
mirror it 1:2} 250 -130 0 1 0.2 0.2 {}
T {balances the pair's drains} 560 -130 0 0 0.2 0.2 {}
T {tail, 5 uA, small for power-down leakage} 460 335 0 0 0.2 0.2 {}
T {tail reference, half the tail} 980 290 0 0 0.2 0.2 {}
T {half unit, 2.5 uA into
the tail reference} 930 -5 0 0 0.2 0.2 {}
T {IBP diode, two 4u/1u
units at 5 uA} 1170 -120 0 0 0.2 0.2 {}
