v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -140 20 -100 {lab=vdd}
N 20 -100 20 -80 {lab=vdd}
N 20 -50 50 -50 {lab=vdd}
N 50 -50 50 -100 {lab=vdd}
N 50 -100 20 -100 {lab=vdd}
N -20 -50 -40 -50 {lab=in}
N -40 -50 -40 0 {lab=in}
N -40 0 -40 50 {lab=in}
N -40 50 -20 50 {lab=in}
N -120 0 -40 0 {lab=in}
N 20 -20 20 0 {lab=out}
N 20 0 20 20 {lab=out}
N 20 0 120 0 {lab=out}
N 20 50 50 50 {lab=vss}
N 50 50 50 100 {lab=vss}
N 50 100 20 100 {lab=vss}
N 20 80 20 100 {lab=vss}
N 20 100 20 140 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ipin.sym} -120 0 0 0 {name=p1 lab=in}
C {opin.sym} 120 0 0 0 {name=p2 lab=out}
C {iopin.sym} 20 -140 3 0 {name=p3 lab=vdd}
C {iopin.sym} 20 140 1 0 {name=p4 lab=vss}
