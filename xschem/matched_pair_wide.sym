v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ga dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=gb dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=da dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=db dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=s dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=b dir=inout}
T {@symname} -40 -115 0 0 0.25 0.25 {}
T {@name} -40 95 0 0 0.2 0.2 {}
T {ga} -75 -47.5 0 0 0.15 0.15 {}
T {gb} -75 32.5 0 0 0.15 0.15 {}
T {s} 75 -67.5 0 1 0.15 0.15 {}
T {da} 75 -27.5 0 1 0.15 0.15 {}
T {db} 75 12.5 0 1 0.15 0.15 {}
T {b} 75 52.5 0 1 0.15 0.15 {}
