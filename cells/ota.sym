v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 100 -160 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -160 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 100 -120 120 -120 {}
L 4 100 -80 120 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 -120 120 -100 120 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=INP dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INM dir=in}
B 5 117.5 -122.5 122.5 -117.5 {name=OUTP dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=OUTM dir=out}
B 5 -122.5 -42.5 -117.5 -37.5 {name=AUXP dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=AUXM dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=VCMFB dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=IBP dir=inout}
B 5 -122.5 117.5 -117.5 122.5 {name=IBN dir=inout}
B 5 -2.5 -182.5 2.5 -177.5 {name=AVDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=AVSS dir=inout}
T {INP} -95 -130 0 0 0.2 0.2 {}
T {INM} -95 -90 0 0 0.2 0.2 {}
T {OUTP} 95 -130 0 1 0.2 0.2 {}
T {OUTM} 95 -90 0 1 0.2 0.2 {}
T {AUXP} -95 -50 0 0 0.2 0.2 {}
T {AUXM} -95 -10 0 0 0.2 0.2 {}
T {VCMFB} -95 30 0 0 0.2 0.2 {}
T {IBP} -95 70 0 0 0.2 0.2 {}
T {IBN} -95 110 0 0 0.2 0.2 {}
T {AVDD} 5 -155 0 0 0.2 0.2 {}
T {AVSS} 5 140 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 105 165 0 0 0.2 0.2 {}
