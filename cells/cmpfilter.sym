v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INM dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTM dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=AVSS dir=inout}
T {INP} -75 -30 0 0 0.2 0.2 {}
T {INM} -75 10 0 0 0.2 0.2 {}
T {OUTP} 75 -30 0 1 0.2 0.2 {}
T {OUTM} 75 10 0 1 0.2 0.2 {}
T {AVSS} 5 40 0 0 0.2 0.2 {}
T {@symname} -40 -50 0 0 0.2 0.2 {}
T {@name} 85 45 0 0 0.2 0.2 {}
