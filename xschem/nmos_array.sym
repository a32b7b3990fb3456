v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 60 -80 80 -80 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 0 100 0 120 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=iref dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=line dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=d0 dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=d1 dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=d2 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=d3 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=d4 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=d5 dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {iref} -55 -87.5 0 0 0.15 0.15 {}
T {line} -55 -67.5 0 0 0.15 0.15 {}
T {d0} 55 -87.5 0 1 0.15 0.15 {}
T {d1} 55 -67.5 0 1 0.15 0.15 {}
T {d2} 55 -47.5 0 1 0.15 0.15 {}
T {d3} 55 -27.5 0 1 0.15 0.15 {}
T {d4} 55 -7.5 0 1 0.15 0.15 {}
T {d5} 55 12.5 0 1 0.15 0.15 {}
T {vss} 5 85 0 0 0.15 0.15 {}
T {@symname} -40 -125 0 0 0.25 0.25 {}
T {@name} -40 105 0 0 0.2 0.2 {}
