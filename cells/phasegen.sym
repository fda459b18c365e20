v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 -100 180 100 180 {}
L 4 -100 -180 -100 180 {}
L 4 100 -180 100 180 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=CLK dir=in}
L 4 -120 -160 -100 -160 {}
T {CLK} -95 -166 0 0 0.15 0.15 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=EN_RST_H dir=in}
L 4 -120 -140 -100 -140 {}
T {EN_RST_H} -95 -146 0 0 0.15 0.15 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=EN_SHR_L dir=in}
L 4 -120 -120 -100 -120 {}
T {EN_SHR_L} -95 -126 0 0 0.15 0.15 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=EN_SMP dir=in}
L 4 -120 -100 -100 -100 {}
T {EN_SMP} -95 -106 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=EN_AZ dir=in}
L 4 -120 -80 -100 -80 {}
T {EN_AZ} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=EN_AZ_H dir=in}
L 4 -120 -60 -100 -60 {}
T {EN_AZ_H} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=EN_AZ4 dir=in}
L 4 -120 -40 -100 -40 {}
T {EN_AZ4} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=EN_INT dir=in}
L 4 -120 -20 -100 -20 {}
T {EN_INT} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=EN_FIX dir=in}
L 4 -120 0 -100 0 {}
T {EN_FIX} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=EN_CMP_L dir=in}
L 4 -120 20 -100 20 {}
T {EN_CMP_L} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=EN_WAKE dir=in}
L 4 -120 40 -100 40 {}
T {EN_WAKE} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=EN_PARK dir=in}
L 4 -120 60 -100 60 {}
T {EN_PARK} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=DEC dir=in}
L 4 -120 80 -100 80 {}
T {DEC} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=DECB dir=in}
L 4 -120 100 -100 100 {}
T {DECB} -95 94 0 0 0.15 0.15 {}
B 5 117.5 -162.5 122.5 -157.5 {name=S_SMP dir=out}
L 4 100 -160 120 -160 {}
T {S_SMP} 95 -166 0 1 0.15 0.15 {}
B 5 117.5 -142.5 122.5 -137.5 {name=S_RV dir=out}
L 4 100 -140 120 -140 {}
T {S_RV} 95 -146 0 1 0.15 0.15 {}
B 5 117.5 -122.5 122.5 -117.5 {name=S_CM dir=out}
L 4 100 -120 120 -120 {}
T {S_CM} 95 -126 0 1 0.15 0.15 {}
B 5 117.5 -102.5 122.5 -97.5 {name=S_SH dir=out}
L 4 100 -100 120 -100 {}
T {S_SH} 95 -106 0 1 0.15 0.15 {}
B 5 117.5 -82.5 122.5 -77.5 {name=S_IS dir=out}
L 4 100 -80 120 -80 {}
T {S_IS} 95 -86 0 1 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=S_IX dir=out}
L 4 100 -60 120 -60 {}
T {S_IX} 95 -66 0 1 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=S_SZ dir=out}
L 4 100 -40 120 -40 {}
T {S_SZ} 95 -46 0 1 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=S_OV dir=out}
L 4 100 -20 120 -20 {}
T {S_OV} 95 -26 0 1 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=S_OO dir=out}
L 4 100 0 120 0 {}
T {S_OO} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=S_AZ dir=out}
L 4 100 20 120 20 {}
T {S_AZ} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=S_AS dir=out}
L 4 100 40 120 40 {}
T {S_AS} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=S_AC dir=out}
L 4 100 60 120 60 {}
T {S_AC} 95 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=PARK dir=out}
L 4 100 80 120 80 {}
T {PARK} 95 74 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=CMP dir=out}
L 4 100 100 120 100 {}
T {CMP} 95 94 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=DVDD dir=inout}
L 4 100 120 120 120 {}
T {DVDD} 95 114 0 1 0.15 0.15 {}
B 5 117.5 137.5 122.5 142.5 {name=DVSS dir=inout}
L 4 100 140 120 140 {}
T {DVSS} 95 134 0 1 0.15 0.15 {}
T {@symname} -40 -200 0 0 0.2 0.2 {}
T {@name} -40 184 0 0 0.2 0.2 {}
