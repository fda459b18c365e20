* comparator filter as extracted, each resistor in two segments
.subckt cmpfilter INP INM OUTP OUTM AVSS
X0 mid_p INP AVSS rppd l=4.5u w=1u
X1 mid_p OUTP AVSS rppd l=4.5u w=1u
X2 OUTM AVSS cap_cmim l=54u w=54u
X3 OUTP AVSS cap_cmim l=54u w=54u
X4 mid_m INM AVSS rppd l=4.5u w=1u
X5 mid_m OUTM AVSS rppd l=4.5u w=1u
C0 OUTP OUTM 3.91494f
.ends
