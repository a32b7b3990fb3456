v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 300 {}
L 4 100 300 -100 300 {}
L 4 -100 300 -100 -180 {}
L 4 0 -200 0 -180 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 100 -140 120 -140 {}
L 4 100 -100 120 -100 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -122.5 -142.5 -117.5 -137.5 {name=line dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=vss dir=in}
B 5 117.5 -142.5 122.5 -137.5 {name=cold dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=hot dir=inout}
T {vdd} 5 -175 0 0 0.15 0.15 {}
T {line} -95 -147.5 0 0 0.15 0.15 {}
T {vss} -95 -107.5 0 0 0.15 0.15 {}
T {cold} 95 -147.5 0 1 0.15 0.15 {}
T {hot} 95 -107.5 0 1 0.15 0.15 {}
T {@symname} -40 -60 0 0 0.25 0.25 {}
T {@name} -40 310 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ga1 dir=in}
T {ga1} -95 -27.5 0 0 0.15 0.15 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=gb1 dir=in}
T {gb1} 95 -27.5 0 1 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ga2 dir=in}
T {ga2} -95 12.5 0 0 0.15 0.15 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=gb2 dir=in}
T {gb2} 95 12.5 0 1 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ga3 dir=in}
T {ga3} -95 52.5 0 0 0.15 0.15 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=gb3 dir=in}
T {gb3} 95 52.5 0 1 0.15 0.15 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=ga4 dir=in}
T {ga4} -95 92.5 0 0 0.15 0.15 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=gb4 dir=in}
T {gb4} 95 92.5 0 1 0.15 0.15 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=ga5 dir=in}
T {ga5} -95 132.5 0 0 0.15 0.15 {}
L 4 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=gb5 dir=in}
T {gb5} 95 132.5 0 1 0.15 0.15 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=ga6 dir=in}
T {ga6} -95 172.5 0 0 0.15 0.15 {}
L 4 100 180 120 180 {}
B 5 117.5 177.5 122.5 182.5 {name=gb6 dir=in}
T {gb6} 95 172.5 0 1 0.15 0.15 {}
