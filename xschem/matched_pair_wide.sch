v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -90 {lab=s}
N 300 -30 300 -90 {lab=s}
N 20 -90 160 -90 {lab=s}
N 160 -90 300 -90 {lab=s}
N 160 -90 160 -140 {lab=s}
N 20 30 20 110 {lab=da}
N 300 30 300 110 {lab=db}
N -80 0 -20 0 {lab=ga}
N 340 0 400 0 {lab=gb}
N 20 0 160 0 {lab=b}
N 160 0 300 0 {lab=b}
N 160 0 160 -50 {lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA
l=0.13u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 1 {name=MB
l=0.13u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {ipin.sym} -80 0 0 0 {name=p1 lab=ga}
C {ipin.sym} 400 0 0 1 {name=p2 lab=gb}
C {iopin.sym} 20 110 0 0 {name=p3 lab=da}
C {iopin.sym} 300 110 0 0 {name=p4 lab=db}
C {iopin.sym} 160 -140 0 0 {name=p5 lab=s}
C {iopin.sym} 160 -50 0 0 {name=p6 lab=b}
