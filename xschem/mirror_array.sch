v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -30 -20 -60 {lab=gate}
N -20 -60 50 -60 {lab=gate}
N 50 -60 50 0 {lab=gate}
N 20 0 50 0 {lab=gate}
N 50 0 80 0 {lab=gate}
N -20 -60 -20 -120 {lab=gate}
N 120 -30 120 -120 {lab=out}
N -20 30 -20 80 {lab=vss}
N 120 30 120 80 {lab=vss}
N -20 80 50 80 {lab=vss}
N 50 80 120 80 {lab=vss}
N 50 80 50 120 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 1 {name=MA
l=2u
w=24u
ng=4
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MB
l=2u
w=24u
ng=4
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l2 sig_type=std_logic lab=vss}
C {iopin.sym} -20 -120 3 0 {name=p1 lab=gate}
C {iopin.sym} 120 -120 3 0 {name=p2 lab=out}
C {iopin.sym} 50 120 1 0 {name=p3 lab=vss}
