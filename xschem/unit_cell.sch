v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1
l=4u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MA
l=2u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MB
l=2u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=p1 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 -200 0 0 {name=p2 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 -170 0 1 {name=p3 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 -200 0 1 {name=p4 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 -90 0 1 {name=p5 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 -60 0 0 {name=p6 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 -30 0 1 {name=p7 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 -60 0 1 {name=p8 sig_type=std_logic lab=s}
C {lab_pin.sym} 220 -90 0 1 {name=p9 sig_type=std_logic lab=x}
C {lab_pin.sym} 180 -60 0 0 {name=p10 sig_type=std_logic lab=gb}
C {lab_pin.sym} 220 -30 0 1 {name=p11 sig_type=std_logic lab=db}
C {lab_pin.sym} 220 -60 0 1 {name=p12 sig_type=std_logic lab=s}
C {iopin.sym} -200 -240 0 0 {name=p13 lab=s}
C {ipin.sym} -200 -210 0 0 {name=p14 lab=g}
C {iopin.sym} -200 -180 0 0 {name=p15 lab=x}
C {ipin.sym} -200 -150 0 0 {name=p16 lab=ga}
C {iopin.sym} -200 -120 0 0 {name=p17 lab=da}
C {ipin.sym} -200 -90 0 0 {name=p18 lab=gb}
C {iopin.sym} -200 -60 0 0 {name=p19 lab=db}
