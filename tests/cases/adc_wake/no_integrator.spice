* cells without the integrator
.subckt ota INP INM OUTP OUTM AUXP AUXM VCMFB IBP IBN AVDD AVSS
XMinp FOLDP INP TAIL TAIL sg13_lv_pmos w=256u l=0.5u ng=64 m=1
.ends
