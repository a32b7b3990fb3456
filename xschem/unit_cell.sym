v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
L 4 -40 80 -40 100 {}
L 4 40 80 40 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=s dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=g dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=x dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=ga dir=in}
B 5 -42.5 97.5 -37.5 102.5 {name=da dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=gb dir=in}
B 5 37.5 97.5 42.5 102.5 {name=db dir=inout}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name m=@m} -40 -5 0 0 0.2 0.2 {}
T {s} 5 -75 0 0 0.15 0.15 {}
T {g} -75 -47.5 0 0 0.15 0.15 {}
T {ga} -75 12.5 0 0 0.15 0.15 {}
T {gb} -75 52.5 0 0 0.15 0.15 {}
T {x} 75 -7.5 0 1 0.15 0.15 {}
T {da} -45 60 0 0 0.15 0.15 {}
T {db} 35 60 0 0 0.15 0.15 {}
