v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -280 100 -240 {lab=s}
N 100 -240 100 -210 {lab=s}
N 100 -180 140 -180 {lab=s}
N 140 -180 140 -240 {lab=s}
N 140 -240 100 -240 {lab=s}
N -100 -180 60 -180 {lab=g}
N 100 -150 100 -100 {lab=x}
N 0 -100 100 -100 {lab=x}
N 100 -100 200 -100 {lab=x}
N 200 -100 320 -100 {lab=x}
N 0 -100 0 -30 {lab=x}
N 200 -100 200 -30 {lab=x}
N -100 0 -40 0 {lab=ga}
N 240 0 320 0 {lab=gb}
N 0 0 100 0 {lab=s}
N 100 0 200 0 {lab=s}
N 0 30 0 120 {lab=da}
N 200 30 200 120 {lab=db}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -180 0 0 {name=M1
l=4u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 0 0 0 {name=MA
l=2u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 1 {name=MB
l=2u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 0 1 0 {name=l1 sig_type=std_logic lab=s}
C {iopin.sym} 100 -280 3 0 {name=p13 lab=s}
C {ipin.sym} -100 -180 0 0 {name=p14 lab=g}
C {iopin.sym} 320 -100 0 0 {name=p15 lab=x}
C {ipin.sym} -100 0 0 0 {name=p16 lab=ga}
C {iopin.sym} 0 120 1 0 {name=p17 lab=da}
C {ipin.sym} 320 0 0 1 {name=p18 lab=gb}
C {iopin.sym} 200 120 1 0 {name=p19 lab=db}
