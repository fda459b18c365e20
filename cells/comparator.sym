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
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -40 -100 -40 -80 {}
L 4 -40 80 -40 100 {}
L 4 40 -100 40 -80 {}
L 4 40 80 40 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=INM dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=CLK dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=OUTM dir=out}
B 5 -42.5 -102.5 -37.5 -97.5 {name=AVDD dir=inout}
B 5 -42.5 97.5 -37.5 102.5 {name=AVSS dir=inout}
B 5 37.5 -102.5 42.5 -97.5 {name=DVDD dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=DVSS dir=inout}
T {INP} -95 -47 0 0 0.2 0.2 {}
T {INM} -95 -7 0 0 0.2 0.2 {}
T {CLK} -95 33 0 0 0.2 0.2 {}
T {OUTP} 95 -27 0 1 0.2 0.2 {}
T {OUTM} 95 13 0 1 0.2 0.2 {}
T {AVDD} -55 -78 0 0 0.2 0.2 {}
T {AVSS} -55 62 0 0 0.2 0.2 {}
T {DVDD} 25 -78 0 0 0.2 0.2 {}
T {DVSS} 25 62 0 0 0.2 0.2 {}
T {@symname} -50 -20 0 0 0.3 0.3 {}
T {@name} -50 10 0 0 0.2 0.2 {}
