v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
F {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 70 60 70 {}
L 4 -60 -50 -60 70 {}
L 4 60 -50 60 70 {}
T {@symname} -55 -70 0 0 0.25 0.25 {}
T {@name} -55 75 0 0 0.25 0.25 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=in dir=inout}
T {in} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=agg dir=inout}
T {agg} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vss dir=inout}
T {vss} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=out dir=inout}
T {out} -55 24 0 0 0.2 0.2 {}
