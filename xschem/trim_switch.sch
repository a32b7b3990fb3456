v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -240 0 -280 0 {lab=trim}
N -280 0 -280 120 {lab=trim}
N -280 120 0 120 {lab=trim}
N 0 120 0 0 {lab=trim}
N 0 0 20 0 {lab=trim}
N -360 120 -280 120 {lab=trim}
N -160 0 -120 0 {lab=trimb}
N -120 0 -120 -120 {lab=trimb}
N -120 -120 300 -120 {lab=trimb}
N 300 -120 300 0 {lab=trimb}
N 300 0 280 0 {lab=trimb}
N 60 -30 60 -80 {lab=line}
N 60 -80 20 -80 {lab=line}
N 240 -30 240 -160 {lab=vdd}
N 60 30 60 60 {lab=d}
N 60 60 240 60 {lab=d}
N 240 60 240 30 {lab=d}
N 150 60 150 160 {lab=d}
N 60 0 100 0 {lab=vss}
N 200 0 240 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=MLINE
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 1 {name=MVDD
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {inverter.sym} -200 0 0 0 {name=xinv}
C {ipin.sym} -360 120 0 0 {name=p1 lab=trim}
C {iopin.sym} 150 160 1 0 {name=p2 lab=d}
C {iopin.sym} 20 -80 0 1 {name=p3 lab=line}
C {iopin.sym} 240 -160 3 0 {name=p4 lab=vdd}
C {lab_pin.sym} -200 -40 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 40 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {iopin.sym} -360 200 0 1 {name=p5 lab=vss}
C {lab_wire.sym} 100 -120 0 0 {name=l5 sig_type=std_logic lab=trimb}
