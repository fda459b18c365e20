v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 -60 120 -60 {}
L 4 -120 60 -100 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=OUTP dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=OUTM dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=VCM dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=VCMFB dir=out}
B 5 -122.5 57.5 -117.5 62.5 {name=IBP dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=AVDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=AVSS dir=inout}
T {OUTP} -95 -70 0 0 0.2 0.2 {}
T {OUTM} -95 -30 0 0 0.2 0.2 {}
T {VCM} -95 10 0 0 0.2 0.2 {}
T {VCMFB} 95 -70 0 1 0.2 0.2 {}
T {IBP} -95 50 0 0 0.2 0.2 {}
T {AVDD} 5 -95 0 0 0.2 0.2 {}
T {AVSS} 5 80 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 105 105 0 0 0.2 0.2 {}
