v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -120 20 -70 {lab=d}
N 20 -10 20 10 {lab=#net1}
N 20 70 20 120 {lab=s}
N -20 -40 -40 -40 {lab=g}
N -40 -40 -40 0 {lab=g}
N -40 0 -40 40 {lab=g}
N -40 40 -20 40 {lab=g}
N -120 0 -40 0 {lab=g}
N 20 -40 60 -40 {lab=b}
N 60 -40 60 0 {lab=b}
N 60 0 60 40 {lab=b}
N 60 40 20 40 {lab=b}
N 60 0 140 0 {lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=M1
l=6.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M2
l=6.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} 20 -120 3 0 {name=p1 lab=d}
C {ipin.sym} -120 0 0 0 {name=p2 lab=g}
C {iopin.sym} 20 120 1 0 {name=p3 lab=s}
C {iopin.sym} 140 0 0 0 {name=p4 lab=b}
