v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 60 20 80 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=B dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=AVDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=AVSS dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=REF dir=inout}
T {A} -55 -30 0 0 0.2 0.2 {}
T {B} 55 -30 0 1 0.2 0.2 {}
T {EN} -55 10 0 0 0.2 0.2 {}
T {AVDD} 5 -55 0 0 0.2 0.2 {}
T {AVSS} 5 40 0 0 0.2 0.2 {}
T {REF} 55 10 0 1 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 65 45 0 0 0.2 0.2 {}
