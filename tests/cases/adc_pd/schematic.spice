* written here: an integrator with two bootstrapped switches, as xschem writes it
.subckt integrator VINP VREFP S_SMP OUT AVDD AVSS
xsin_p VINP N2 S_SMP AVDD AVSS VINP sw_boot
xsref_p VREFP N1 S_SMP AVDD AVSS VREFP sw_boot
XC1 N1 N2 cap_cmim w=5e-6 l=5e-6 m=1
XC2 N2 OUT cap_cmim w=5e-6 l=5e-6 m=1
.ends
