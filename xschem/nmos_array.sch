v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mdiode1
l=6.5u
w=1u
ng=1
m=200
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mdiode2
l=6.5u
w=1u
ng=1
m=200
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Msink1
l=6.5u
w=1u
ng=1
m=168
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Msink2
l=6.5u
w=1u
ng=1
m=168
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=diode_x}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=diode_x}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -30 0 1 {name=l9 sig_type=std_logic lab=line}
C {lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 30 0 1 {name=l11 sig_type=std_logic lab=sink_x}
C {lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 70 0 1 {name=l13 sig_type=std_logic lab=sink_x}
C {lab_pin.sym} 180 100 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {trim_unit.sym} 400 50 0 0 {name=xbit0}
C {lab_pin.sym} 400 -10 0 1 {name=l20 sig_type=std_logic lab=d0}
C {lab_pin.sym} 350 50 0 0 {name=l21 sig_type=std_logic lab=iref}
C {lab_pin.sym} 400 110 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 50 0 1 {name=l23 sig_type=std_logic lab=vss}
C {trim_unit.sym} 600 50 0 0 {name=xbit1[1:0]}
C {lab_pin.sym} 600 -10 0 1 {name=l24 sig_type=std_logic lab=d1}
C {lab_pin.sym} 550 50 0 0 {name=l25 sig_type=std_logic lab=iref}
C {lab_pin.sym} 600 110 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 650 50 0 1 {name=l27 sig_type=std_logic lab=vss}
C {trim_unit.sym} 800 50 0 0 {name=xbit2[3:0]}
C {lab_pin.sym} 800 -10 0 1 {name=l28 sig_type=std_logic lab=d2}
C {lab_pin.sym} 750 50 0 0 {name=l29 sig_type=std_logic lab=iref}
C {lab_pin.sym} 800 110 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 850 50 0 1 {name=l31 sig_type=std_logic lab=vss}
C {trim_unit.sym} 1000 50 0 0 {name=xbit3[7:0]}
C {lab_pin.sym} 1000 -10 0 1 {name=l32 sig_type=std_logic lab=d3}
C {lab_pin.sym} 950 50 0 0 {name=l33 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1000 110 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 50 0 1 {name=l35 sig_type=std_logic lab=vss}
C {trim_unit.sym} 1200 50 0 0 {name=xbit4[15:0]}
C {lab_pin.sym} 1200 -10 0 1 {name=l36 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1150 50 0 0 {name=l37 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1200 110 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1250 50 0 1 {name=l39 sig_type=std_logic lab=vss}
C {trim_unit.sym} 1400 50 0 0 {name=xbit5[31:0]}
C {lab_pin.sym} 1400 -10 0 1 {name=l40 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1350 50 0 0 {name=l41 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1400 110 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 50 0 1 {name=l43 sig_type=std_logic lab=vss}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=vss}
C {iopin.sym} -200 -170 0 1 {name=p2 lab=iref}
C {iopin.sym} -200 -140 0 1 {name=p3 lab=line}
C {iopin.sym} -200 -110 0 1 {name=p4 lab=d0}
C {iopin.sym} -200 -80 0 1 {name=p5 lab=d1}
C {iopin.sym} -200 -50 0 1 {name=p6 lab=d2}
C {iopin.sym} -200 -20 0 1 {name=p7 lab=d3}
C {iopin.sym} -200 10 0 1 {name=p8 lab=d4}
C {iopin.sym} -200 40 0 1 {name=p9 lab=d5}
