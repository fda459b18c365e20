* integrator with the OTA as a subcircuit
.subckt integrator VINP VINM SP SM OUTP OUTM AVDD AVSS
xota SP SM OUTP OUTM GAP GAM VCMFB IBP IBN AVDD AVSS ota
Xc1 N1 AVSS cap_cmim w=57.7u l=57.7u m=1
.ends
