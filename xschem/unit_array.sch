v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -250 -200 -140 -200 {lab=vdd}
N -140 -200 0 -200 {lab=vdd}
N 0 -200 300 -200 {lab=vdd}
N 300 -200 540 -200 {lab=vdd}
N 540 -200 780 -200 {lab=vdd}
N 780 -200 1020 -200 {lab=vdd}
N 1020 -200 1260 -200 {lab=vdd}
N 1260 -200 1500 -200 {lab=vdd}
N 0 -100 0 -200 {lab=vdd}
N 300 -100 300 -200 {lab=vdd}
N 540 -100 540 -200 {lab=vdd}
N 780 -100 780 -200 {lab=vdd}
N 1020 -100 1020 -200 {lab=vdd}
N 1260 -100 1260 -200 {lab=vdd}
N 1500 -100 1500 -200 {lab=vdd}
N -100 60 -140 60 {lab=vdd}
N -140 60 -140 -200 {lab=vdd}
N -250 -150 -120 -150 {lab=line}
N -120 -150 160 -150 {lab=line}
N 160 -150 180 -150 {lab=line}
N 180 -150 420 -150 {lab=line}
N 420 -150 660 -150 {lab=line}
N 660 -150 900 -150 {lab=line}
N 900 -150 1140 -150 {lab=line}
N 1140 -150 1380 -150 {lab=line}
N -100 -40 -120 -40 {lab=line}
N -120 -40 -120 -150 {lab=line}
N 200 -40 180 -40 {lab=line}
N 180 -40 180 -150 {lab=line}
N 440 -40 420 -40 {lab=line}
N 420 -40 420 -150 {lab=line}
N 680 -40 660 -40 {lab=line}
N 660 -40 660 -150 {lab=line}
N 920 -40 900 -40 {lab=line}
N 900 -40 900 -150 {lab=line}
N 1160 -40 1140 -40 {lab=line}
N 1140 -40 1140 -150 {lab=line}
N 1400 -40 1380 -40 {lab=line}
N 1380 -40 1380 -150 {lab=line}
N -40 100 -40 130 {lab=line}
N 40 100 40 130 {lab=line}
N -40 130 40 130 {lab=line}
N 40 130 160 130 {lab=line}
N 160 130 160 -150 {lab=line}
N 260 100 260 200 {lab=cold}
N 500 100 500 200 {lab=cold}
N 740 100 740 200 {lab=cold}
N 980 100 980 200 {lab=cold}
N 1220 100 1220 200 {lab=cold}
N 1460 100 1460 200 {lab=cold}
N 260 200 500 200 {lab=cold}
N 500 200 740 200 {lab=cold}
N 740 200 980 200 {lab=cold}
N 980 200 1220 200 {lab=cold}
N 1220 200 1460 200 {lab=cold}
N 1460 200 1700 200 {lab=cold}
N 340 100 340 240 {lab=hot}
N 580 100 580 240 {lab=hot}
N 820 100 820 240 {lab=hot}
N 1060 100 1060 240 {lab=hot}
N 1300 100 1300 240 {lab=hot}
N 1540 100 1540 240 {lab=hot}
N 340 240 580 240 {lab=hot}
N 580 240 820 240 {lab=hot}
N 820 240 1060 240 {lab=hot}
N 1060 240 1300 240 {lab=hot}
N 1300 240 1540 240 {lab=hot}
N 1540 240 1700 240 {lab=hot}
C {unit_cell.sym} 0 0 0 0 {name=xref m=4}
C {unit_cell.sym} 300 0 0 0 {name=xu1 m=40}
C {unit_cell.sym} 540 0 0 0 {name=xu2 m=40}
C {unit_cell.sym} 780 0 0 0 {name=xu3 m=40}
C {unit_cell.sym} 1020 0 0 0 {name=xu4 m=40}
C {unit_cell.sym} 1260 0 0 0 {name=xu5 m=40}
C {unit_cell.sym} 1500 0 0 0 {name=xu6 m=40}
C {lab_pin.sym} -100 20 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 0 0 1 {name=l2 sig_type=std_logic lab=xr}
C {lab_pin.sym} 200 20 0 0 {name=l3 sig_type=std_logic lab=ga1}
C {lab_pin.sym} 200 60 0 0 {name=l4 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 400 0 0 1 {name=l5 sig_type=std_logic lab=x1}
C {lab_pin.sym} 440 20 0 0 {name=l6 sig_type=std_logic lab=ga2}
C {lab_pin.sym} 440 60 0 0 {name=l7 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=x2}
C {lab_pin.sym} 680 20 0 0 {name=l9 sig_type=std_logic lab=ga3}
C {lab_pin.sym} 680 60 0 0 {name=l10 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 880 0 0 1 {name=l11 sig_type=std_logic lab=x3}
C {lab_pin.sym} 920 20 0 0 {name=l12 sig_type=std_logic lab=ga4}
C {lab_pin.sym} 920 60 0 0 {name=l13 sig_type=std_logic lab=gb4}
C {lab_pin.sym} 1120 0 0 1 {name=l14 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1160 20 0 0 {name=l15 sig_type=std_logic lab=ga5}
C {lab_pin.sym} 1160 60 0 0 {name=l16 sig_type=std_logic lab=gb5}
C {lab_pin.sym} 1360 0 0 1 {name=l17 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1400 20 0 0 {name=l18 sig_type=std_logic lab=ga6}
C {lab_pin.sym} 1400 60 0 0 {name=l19 sig_type=std_logic lab=gb6}
C {lab_pin.sym} 1600 0 0 1 {name=l20 sig_type=std_logic lab=x6}
C {iopin.sym} -250 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -250 -150 0 1 {name=p2 lab=line}
C {iopin.sym} 1700 200 0 0 {name=p3 lab=cold}
C {iopin.sym} 1700 240 0 0 {name=p4 lab=hot}
C {ipin.sym} -250 320 0 0 {name=p5 lab=vss}
C {ipin.sym} -250 360 0 0 {name=p6 lab=ga1}
C {ipin.sym} -250 380 0 0 {name=p7 lab=ga2}
C {ipin.sym} -250 400 0 0 {name=p8 lab=ga3}
C {ipin.sym} -250 420 0 0 {name=p9 lab=ga4}
C {ipin.sym} -250 440 0 0 {name=p10 lab=ga5}
C {ipin.sym} -250 460 0 0 {name=p11 lab=ga6}
C {ipin.sym} -250 500 0 0 {name=p12 lab=gb1}
C {ipin.sym} -250 520 0 0 {name=p13 lab=gb2}
C {ipin.sym} -250 540 0 0 {name=p14 lab=gb3}
C {ipin.sym} -250 560 0 0 {name=p15 lab=gb4}
C {ipin.sym} -250 580 0 0 {name=p16 lab=gb5}
C {ipin.sym} -250 600 0 0 {name=p17 lab=gb6}
