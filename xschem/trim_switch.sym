v {xschem version=3.4.7 file_version=1.2}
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
L 4 -80 0 -60 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=trim dir=in}
B 5 77.5 17.5 82.5 22.5 {name=d dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=line dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -35 -10 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {trim} -55 -7.5 0 0 0.15 0.15 {}
T {line} 55 -27.5 0 1 0.15 0.15 {}
T {d} 55 12.5 0 1 0.15 0.15 {}
T {vdd} 5 -57.5 0 0 0.15 0.15 {}
T {vss} 5 42.5 0 0 0.15 0.15 {}
