v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -40 30 -40 {}
L 4 30 -40 30 40 {}
L 4 30 40 -30 40 {}
L 4 -30 40 -30 -40 {}
L 4 0 -60 0 -40 {}
L 4 -50 0 -30 0 {}
L 4 0 40 0 60 {}
L 4 30 0 50 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=d dir=inout}
B 5 -52.5 -2.5 -47.5 2.5 {name=g dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=s dir=inout}
B 5 47.5 -2.5 52.5 2.5 {name=b dir=inout}
T {@symname} -27.5 -10 0 0 0.15 0.15 {}
T {@name} 35 -55 0 0 0.2 0.2 {}
T {d} 5 -37.5 0 0 0.15 0.15 {}
T {g} -25 -7.5 0 0 0.15 0.15 {}
T {s} 5 25 0 0 0.15 0.15 {}
T {b} 25 -7.5 0 1 0.15 0.15 {}
