v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=INM}
C {opin.sym} -300 -160 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -140 0 0 {name=p4 lab=OUTM}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=AVSS}
T {comparator input low-pass, one RC a side} -40 -150 0 0 0.3 0.3 {}
C {lab_pin.sym} 0 -60 0 0 {name=l1 lab=INP}
N 0 -60 0 -30 {lab=INP}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rfiltp w=1u l=9u model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {2.4 k, 10.5 ns with 4.4 pF at tt, under 14 ns at ss_cold} 30 -10 0 0 0.2 0.2 {}
N 0 30 0 90 {lab=OUTP}
N 0 60 120 60 {lab=OUTP}
C {lab_pin.sym} 120 60 2 0 {name=l2 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 0 120 0 0 {name=Cfiltp model=cap_cmim w=54u l=54u m=1 spiceprefix=X}
T {4.4 pF, kT/C of the filter under 60 uV differential at 105 C} 30 110 0 0 0.2 0.2 {}
N 0 150 0 200 {lab=AVSS}
C {lab_pin.sym} 600 -60 0 0 {name=l3 lab=INM}
N 600 -60 600 -30 {lab=INM}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rfiltm w=1u l=9u model=rppd body=AVSS spiceprefix=X b=0 m=1}
T {2.4 k, equal to the other side} 630 -10 0 0 0.2 0.2 {}
N 600 30 600 90 {lab=OUTM}
N 600 60 720 60 {lab=OUTM}
C {lab_pin.sym} 720 60 2 0 {name=l4 lab=OUTM}
C {sg13g2_pr/cap_cmim.sym} 600 120 0 0 {name=Cfiltm model=cap_cmim w=54u l=54u m=1 spiceprefix=X}
T {4.4 pF} 630 110 0 0 0.2 0.2 {}
N 600 150 600 200 {lab=AVSS}
N 0 200 600 200 {lab=AVSS}
C {lab_pin.sym} 300 200 3 0 {name=l5 lab=AVSS}
