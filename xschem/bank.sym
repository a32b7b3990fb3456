v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -140 -40 -120 -40 {}
L 7 -140 0 -120 0 {bus=true}
L 7 -140 40 -120 40 {bus=true}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=iref dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=trim[5:0] dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=sel[5:0] dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=out_cold dir=out}
B 5 137.5 17.5 142.5 22.5 {name=out_hot dir=out}
T {vdd} 5 -95 0 0 0.15 0.15 {}
T {vss} 5 82.5 0 0 0.15 0.15 {}
T {iref} -115 -47.5 0 0 0.15 0.15 {}
T {trim[5:0]} -115 -7.5 0 0 0.15 0.15 {}
T {sel[5:0]} -115 32.5 0 0 0.15 0.15 {}
T {out_cold} 115 -27.5 0 1 0.15 0.15 {}
T {out_hot} 115 12.5 0 1 0.15 0.15 {}
T {@symname} -30 -70 0 0 0.25 0.25 {}
T {@name} 5 -140 0 0 0.2 0.2 {}
