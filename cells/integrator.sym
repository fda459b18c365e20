v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -240 100 -240 {}
L 4 -100 240 100 240 {}
L 4 -100 -240 -100 240 {}
L 4 100 -240 100 240 {}
B 5 -122.5 -222.5 -117.5 -217.5 {name=VINP dir=in}
L 4 -120 -220 -100 -220 {}
T {VINP} -95 -226 0 0 0.15 0.15 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=VINM dir=in}
L 4 -120 -200 -100 -200 {}
T {VINM} -95 -206 0 0 0.15 0.15 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=VREFP dir=in}
L 4 -120 -180 -100 -180 {}
T {VREFP} -95 -186 0 0 0.15 0.15 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=VREFM dir=in}
L 4 -120 -160 -100 -160 {}
T {VREFM} -95 -166 0 0 0.15 0.15 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VCM dir=in}
L 4 -120 -140 -100 -140 {}
T {VCM} -95 -146 0 0 0.15 0.15 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=VCMI dir=in}
L 4 -120 -120 -100 -120 {}
T {VCMI} -95 -126 0 0 0.15 0.15 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=S_SMP dir=in}
L 4 -120 -100 -100 -100 {}
T {S_SMP} -95 -106 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=S_RV dir=in}
L 4 -120 -80 -100 -80 {}
T {S_RV} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=S_CM dir=in}
L 4 -120 -60 -100 -60 {}
T {S_CM} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=S_SH dir=in}
L 4 -120 -40 -100 -40 {}
T {S_SH} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=S_IS dir=in}
L 4 -120 -20 -100 -20 {}
T {S_IS} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=S_IX dir=in}
L 4 -120 0 -100 0 {}
T {S_IX} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=S_SZ dir=in}
L 4 -120 20 -100 20 {}
T {S_SZ} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=S_OV dir=in}
L 4 -120 40 -100 40 {}
T {S_OV} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=S_OO dir=in}
L 4 -120 60 -100 60 {}
T {S_OO} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=S_AZ dir=in}
L 4 -120 80 -100 80 {}
T {S_AZ} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=S_AS dir=in}
L 4 -120 100 -100 100 {}
T {S_AS} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=S_AC dir=in}
L 4 -120 120 -100 120 {}
T {S_AC} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=PARK dir=in}
L 4 -120 140 -100 140 {}
T {PARK} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=IBP_OTA dir=in}
L 4 -120 160 -100 160 {}
T {IBP_OTA} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=IBN_OTA dir=in}
L 4 -120 180 -100 180 {}
T {IBN_OTA} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=IBP_CMFB dir=in}
L 4 -120 200 -100 200 {}
T {IBP_CMFB} -95 194 0 0 0.15 0.15 {}
B 5 117.5 -222.5 122.5 -217.5 {name=OUTP dir=out}
L 4 100 -220 120 -220 {}
T {OUTP} 95 -226 0 1 0.15 0.15 {}
B 5 117.5 -202.5 122.5 -197.5 {name=OUTM dir=out}
L 4 100 -200 120 -200 {}
T {OUTM} 95 -206 0 1 0.15 0.15 {}
B 5 117.5 -142.5 122.5 -137.5 {name=FBP dir=out}
L 4 100 -140 120 -140 {}
T {FBP} 95 -146 0 1 0.15 0.15 {}
B 5 117.5 -122.5 122.5 -117.5 {name=FBM dir=out}
L 4 100 -120 120 -120 {}
T {FBM} 95 -126 0 1 0.15 0.15 {}
B 5 117.5 -182.5 122.5 -177.5 {name=AVDD dir=inout}
L 4 100 -180 120 -180 {}
T {AVDD} 95 -186 0 1 0.15 0.15 {}
B 5 117.5 -162.5 122.5 -157.5 {name=AVSS dir=inout}
L 4 100 -160 120 -160 {}
T {AVSS} 95 -166 0 1 0.15 0.15 {}
T {@symname} -40 -260 0 0 0.2 0.2 {}
T {@name} -40 244 0 0 0.2 0.2 {}
