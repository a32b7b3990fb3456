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
L 4 -100 -60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 70 100 70 {}
B 5 97.5 -62.5 102.5 -57.5 {name=s dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=g dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=x dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=ga dir=in}
B 5 97.5 37.5 102.5 42.5 {name=da dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=gb dir=in}
B 5 97.5 67.5 102.5 72.5 {name=db dir=inout}
T {@symname} -40 -115 0 0 0.25 0.25 {}
T {@name} -40 95 0 0 0.2 0.2 {}
T {g} -75 -67.5 0 0 0.15 0.15 {}
T {ga} -75 -7.5 0 0 0.15 0.15 {}
T {gb} -75 52.5 0 0 0.15 0.15 {}
T {s} 75 -67.5 0 1 0.15 0.15 {}
T {x} 75 -7.5 0 1 0.15 0.15 {}
T {da} 75 32.5 0 1 0.15 0.15 {}
T {db} 75 62.5 0 1 0.15 0.15 {}
