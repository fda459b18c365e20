v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=PD dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=VCMI dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=IBP_OTA dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=IBN_OTA dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=IBP_CMFB dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=AVDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=AVSS dir=inout}
T {PD} -95 -67 0 0 0.2 0.2 {}
T {VCMI} 95 -67 0 1 0.2 0.2 {}
T {IBP_OTA} 95 -27 0 1 0.2 0.2 {}
T {IBN_OTA} 95 13 0 1 0.2 0.2 {}
T {IBP_CMFB} 95 53 0 1 0.2 0.2 {}
T {AVDD} 5 -78 0 0 0.2 0.2 {}
T {AVSS} 5 62 0 0 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} -60 10 0 0 0.2 0.2 {}
