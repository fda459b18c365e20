* written here: the same integrator flat, as the extraction writes it
.subckt integrator VINP VREFP S_SMP OUT AVDD AVSS
X0 N2 xsin_p_gate VINP AVSS sg13_lv_nmos w=4u l=0.13u
X1 xsin_p_gate S_SMP xsin_p_boot AVSS sg13_lv_nmos w=1u l=0.13u
X2 N1 xsref_p_gate VREFP AVSS sg13_lv_nmos w=4u l=0.13u
X3 xsref_p_gate S_SMP xsref_p_boot AVSS sg13_lv_nmos w=1u l=0.13u
X4 N1 N2 cap_cmim w=5e-6 l=5e-6 m=1
X5 N2 OUT cap_cmim w=5e-6 l=5e-6 m=1
.ends
