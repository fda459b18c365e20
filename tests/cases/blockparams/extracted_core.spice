* integrator core as an extraction writes it, cut down to the summing node's neighbours
.subckt integrator VINP VINM SP SM OUTP OUTM AVDD AVSS
X5 xota_tail sm xota_foldm xota_tail sg13_lv_pmos w=4u l=0.5u
X8 xota_foldm sp xota_tail xota_tail sg13_lv_pmos w=4u l=0.5u
Cw359 AVSS sp 2.265e-14
Cw40 AVDD SP 0.75f
Cw41 sp outp 1.5p
Cw42 AVSS sm 3e-14
Cw43 AVSS xota_tail 1e-15
.ends
