* comparator filter as drawn in the schematic
.subckt cmpfilter INP INM OUTP OUTM AVSS
XRfiltp INP OUTP AVSS rppd w=1u l=9u m=1 b=0
XCfiltp OUTP AVSS cap_cmim w=54u l=54u m=1
XRfiltm INM OUTM AVSS rppd w=1u l=9u m=1 b=0
XCfiltm OUTM AVSS cap_cmim w=54u l=54u m=1
.ends
