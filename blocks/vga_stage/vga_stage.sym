v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -90 130 -90 {}
L 4 130 -90 130 90 {}
L 4 130 90 -130 90 {}
L 4 -130 90 -130 -90 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 20 -130 20 {}
L 4 -150 40 -130 40 {}
L 4 130 -20 150 -20 {}
L 4 130 20 150 20 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
B 5 -152.5 -42.5 -147.5 -37.5 {name=inp dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=inn dir=in}
B 5 147.5 -22.5 152.5 -17.5 {name=outp dir=out}
B 5 147.5 17.5 152.5 22.5 {name=outn dir=out}
B 5 -152.5 17.5 -147.5 22.5 {name=vctl dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=iref dir=in}
T {vdd} -10 -85 0 0 0.2 0.2 {}
T {vss} -10 70 0 0 0.2 0.2 {}
T {inp} -125 -47 0 0 0.2 0.2 {}
T {inn} -125 -27 0 0 0.2 0.2 {}
T {vctl} -125 13 0 0 0.2 0.2 {}
T {iref} -125 33 0 0 0.2 0.2 {}
T {outp} 125 -27 0 1 0.2 0.2 {}
T {outn} 125 13 0 1 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 0 -125 0 0 0.2 0.2 {}
