v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sel[0] puts unit 1 (xu1) on out_cold, sel[5] unit 6} -300 -420 0 0 0.4 0.4 {}
T {trim bit k is 2^k trim units on dk} 0 920 0 0 0.4 0.4 {}
N -700 560 -520 560 {lab=iref}
N -600 860 -560 860 {lab=vss}
N -560 660 -560 760 {lab=vss}
N -560 660 -520 660 {lab=vss}
N -560 760 -560 860 {lab=vss}
N -560 760 -520 760 {lab=vss}
N -560 860 -520 860 {lab=vss}
N -520 560 -520 630 {lab=iref}
N -520 560 -400 560 {lab=iref}
N -520 690 -520 730 {}
N -520 790 -520 860 {lab=vss}
N -520 860 -280 860 {lab=vss}
N -480 660 -400 660 {lab=iref}
N -480 760 -400 760 {lab=iref}
N -400 560 -400 660 {lab=iref}
N -400 660 -400 760 {lab=iref}
N -400 660 -320 660 {lab=iref}
N -400 760 -320 760 {lab=iref}
N -300 -300 0 -300 {lab=vdd}
N -280 450 -280 630 {lab=line}
N -280 450 -200 450 {lab=line}
N -280 660 -240 660 {lab=vss}
N -280 690 -280 730 {}
N -280 760 -240 760 {lab=vss}
N -280 790 -280 860 {lab=vss}
N -280 860 -240 860 {lab=vss}
N -240 660 -240 760 {lab=vss}
N -240 760 -240 860 {lab=vss}
N -240 860 100 860 {lab=vss}
N -200 -200 -200 -40 {lab=line}
N -200 -200 580 -200 {lab=line}
N -200 -40 -200 140 {lab=line}
N -200 -40 -100 -40 {lab=line}
N -200 140 -200 300 {lab=line}
N -200 140 -40 140 {lab=line}
N -200 300 -200 450 {lab=line}
N -200 450 0 450 {lab=line}
N -70 580 -40 580 {lab=trim[0]}
N -40 100 -40 140 {lab=line}
N -40 140 40 140 {lab=line}
N 0 -300 0 -100 {lab=vdd}
N 0 -300 700 -300 {lab=vdd}
N 0 450 0 550 {lab=line}
N 0 450 600 450 {lab=line}
N 0 580 100 580 {lab=vss}
N 0 610 0 630 {lab=d0}
N 0 630 100 630 {lab=d0}
N 10 750 50 750 {lab=iref}
N 40 100 40 140 {lab=line}
N 100 0 130 0 {lab=xr}
N 100 580 200 580 {lab=vss}
N 100 630 100 660 {lab=d0}
N 100 630 200 630 {lab=d0}
N 100 660 100 690 {lab=d0}
N 100 810 100 860 {lab=vss}
N 100 860 180 860 {lab=vss}
N 150 750 180 750 {lab=vss}
N 180 750 180 860 {lab=vss}
N 180 860 700 860 {lab=vss}
N 200 510 200 550 {lab=vdd}
N 200 610 200 630 {lab=d0}
N 240 580 280 580 {}
N 260 20 330 20 {lab=sel[0]}
N 360 580 390 580 {lab=trim[0]}
N 410 20 440 20 {lab=ga1}
N 440 20 440 160 {lab=ga1}
N 440 20 520 20 {lab=ga1}
N 520 20 600 20 {lab=ga1}
N 520 160 570 160 {lab=gb1}
N 530 580 560 580 {lab=trim[1]}
N 570 60 570 110 {lab=gb1}
N 570 60 600 60 {lab=gb1}
N 570 110 570 160 {lab=gb1}
N 580 -200 580 -40 {lab=line}
N 580 -200 1280 -200 {lab=line}
N 580 -40 600 -40 {lab=line}
N 600 450 600 550 {lab=line}
N 600 450 1200 450 {lab=line}
N 600 580 700 580 {lab=vss}
N 600 610 600 630 {lab=d1}
N 600 630 700 630 {lab=d1}
N 610 750 650 750 {lab=iref}
N 660 100 660 300 {lab=out_cold}
N 660 300 1360 300 {lab=out_cold}
N 700 -300 700 -100 {lab=vdd}
N 700 -300 1400 -300 {lab=vdd}
N 700 580 800 580 {lab=vss}
N 700 630 700 660 {lab=d1}
N 700 630 800 630 {lab=d1}
N 700 660 700 690 {lab=d1}
N 700 810 700 860 {lab=vss}
N 700 860 780 860 {lab=vss}
N 740 100 740 340 {lab=out_hot}
N 740 340 1440 340 {lab=out_hot}
N 750 750 780 750 {lab=vss}
N 780 750 780 860 {lab=vss}
N 780 860 1300 860 {lab=vss}
N 800 0 830 0 {lab=x1}
N 800 510 800 550 {lab=vdd}
N 800 610 800 630 {lab=d1}
N 840 580 880 580 {}
N 960 20 1030 20 {lab=sel[1]}
N 960 580 990 580 {lab=trim[1]}
N 1110 20 1140 20 {lab=ga2}
N 1130 580 1160 580 {lab=trim[2]}
N 1140 20 1140 160 {lab=ga2}
N 1140 20 1220 20 {lab=ga2}
N 1200 450 1200 550 {lab=line}
N 1200 450 1800 450 {lab=line}
N 1200 580 1300 580 {lab=vss}
N 1200 610 1200 630 {lab=d2}
N 1200 630 1300 630 {lab=d2}
N 1210 750 1250 750 {lab=iref}
N 1220 20 1300 20 {lab=ga2}
N 1220 160 1270 160 {lab=gb2}
N 1270 60 1270 110 {lab=gb2}
N 1270 60 1300 60 {lab=gb2}
N 1270 110 1270 160 {lab=gb2}
N 1280 -200 1280 -40 {lab=line}
N 1280 -200 1980 -200 {lab=line}
N 1280 -40 1300 -40 {lab=line}
N 1300 580 1400 580 {lab=vss}
N 1300 630 1300 660 {lab=d2}
N 1300 630 1400 630 {lab=d2}
N 1300 660 1300 690 {lab=d2}
N 1300 810 1300 860 {lab=vss}
N 1300 860 1380 860 {lab=vss}
N 1350 750 1380 750 {lab=vss}
N 1360 100 1360 300 {lab=out_cold}
N 1360 300 2060 300 {lab=out_cold}
N 1380 750 1380 860 {lab=vss}
N 1380 860 1900 860 {lab=vss}
N 1400 -300 1400 -100 {lab=vdd}
N 1400 -300 2100 -300 {lab=vdd}
N 1400 510 1400 550 {lab=vdd}
N 1400 610 1400 630 {lab=d2}
N 1440 100 1440 340 {lab=out_hot}
N 1440 340 2140 340 {lab=out_hot}
N 1440 580 1480 580 {}
N 1500 0 1530 0 {lab=x2}
N 1560 580 1590 580 {lab=trim[2]}
N 1660 20 1730 20 {lab=sel[2]}
N 1730 580 1760 580 {lab=trim[3]}
N 1800 450 1800 550 {lab=line}
N 1800 450 2400 450 {lab=line}
N 1800 580 1900 580 {lab=vss}
N 1800 610 1800 630 {lab=d3}
N 1800 630 1900 630 {lab=d3}
N 1810 20 1840 20 {lab=ga3}
N 1810 750 1850 750 {lab=iref}
N 1840 20 1840 160 {lab=ga3}
N 1840 20 1920 20 {lab=ga3}
N 1900 580 2000 580 {lab=vss}
N 1900 630 1900 660 {lab=d3}
N 1900 630 2000 630 {lab=d3}
N 1900 660 1900 690 {lab=d3}
N 1900 810 1900 860 {lab=vss}
N 1900 860 1980 860 {lab=vss}
N 1920 20 2000 20 {lab=ga3}
N 1920 160 1970 160 {lab=gb3}
N 1950 750 1980 750 {lab=vss}
N 1970 60 1970 110 {lab=gb3}
N 1970 60 2000 60 {lab=gb3}
N 1970 110 1970 160 {lab=gb3}
N 1980 -200 1980 -40 {lab=line}
N 1980 -200 2680 -200 {lab=line}
N 1980 -40 2000 -40 {lab=line}
N 1980 750 1980 860 {lab=vss}
N 1980 860 2500 860 {lab=vss}
N 2000 510 2000 550 {lab=vdd}
N 2000 610 2000 630 {lab=d3}
N 2040 580 2080 580 {}
N 2060 100 2060 300 {lab=out_cold}
N 2060 300 2760 300 {lab=out_cold}
N 2100 -300 2100 -100 {lab=vdd}
N 2100 -300 2800 -300 {lab=vdd}
N 2140 100 2140 340 {lab=out_hot}
N 2140 340 2840 340 {lab=out_hot}
N 2160 580 2190 580 {lab=trim[3]}
N 2200 0 2230 0 {lab=x3}
N 2330 580 2360 580 {lab=trim[4]}
N 2360 20 2430 20 {lab=sel[3]}
N 2400 450 2400 550 {lab=line}
N 2400 450 3000 450 {lab=line}
N 2400 580 2500 580 {lab=vss}
N 2400 610 2400 630 {lab=d4}
N 2400 630 2500 630 {lab=d4}
N 2410 750 2450 750 {lab=iref}
N 2500 580 2600 580 {lab=vss}
N 2500 630 2500 660 {lab=d4}
N 2500 630 2600 630 {lab=d4}
N 2500 660 2500 690 {lab=d4}
N 2500 810 2500 860 {lab=vss}
N 2500 860 2580 860 {lab=vss}
N 2510 20 2540 20 {lab=ga4}
N 2540 20 2540 160 {lab=ga4}
N 2540 20 2620 20 {lab=ga4}
N 2550 750 2580 750 {lab=vss}
N 2580 750 2580 860 {lab=vss}
N 2580 860 3100 860 {lab=vss}
N 2600 510 2600 550 {lab=vdd}
N 2600 610 2600 630 {lab=d4}
N 2620 20 2700 20 {lab=ga4}
N 2620 160 2670 160 {lab=gb4}
N 2640 580 2680 580 {}
N 2670 60 2670 110 {lab=gb4}
N 2670 60 2700 60 {lab=gb4}
N 2670 110 2670 160 {lab=gb4}
N 2680 -200 2680 -40 {lab=line}
N 2680 -200 3380 -200 {lab=line}
N 2680 -40 2700 -40 {lab=line}
N 2760 100 2760 300 {lab=out_cold}
N 2760 300 3460 300 {lab=out_cold}
N 2760 580 2790 580 {lab=trim[4]}
N 2800 -300 2800 -100 {lab=vdd}
N 2800 -300 3500 -300 {lab=vdd}
N 2840 100 2840 340 {lab=out_hot}
N 2840 340 3540 340 {lab=out_hot}
N 2900 0 2930 0 {lab=x4}
N 2930 580 2960 580 {lab=trim[5]}
N 3000 450 3000 550 {lab=line}
N 3000 580 3100 580 {lab=vss}
N 3000 610 3000 630 {lab=d5}
N 3000 630 3100 630 {lab=d5}
N 3010 750 3050 750 {lab=iref}
N 3060 20 3130 20 {lab=sel[4]}
N 3100 580 3200 580 {lab=vss}
N 3100 630 3100 660 {lab=d5}
N 3100 630 3200 630 {lab=d5}
N 3100 660 3100 690 {lab=d5}
N 3100 810 3100 860 {lab=vss}
N 3100 860 3180 860 {lab=vss}
N 3150 750 3180 750 {lab=vss}
N 3180 750 3180 860 {lab=vss}
N 3200 510 3200 550 {lab=vdd}
N 3200 610 3200 630 {lab=d5}
N 3210 20 3240 20 {lab=ga5}
N 3240 20 3240 160 {lab=ga5}
N 3240 20 3320 20 {lab=ga5}
N 3240 580 3280 580 {}
N 3320 20 3400 20 {lab=ga5}
N 3320 160 3370 160 {lab=gb5}
N 3360 580 3390 580 {lab=trim[5]}
N 3370 60 3370 110 {lab=gb5}
N 3370 60 3400 60 {lab=gb5}
N 3370 110 3370 160 {lab=gb5}
N 3380 -200 3380 -40 {lab=line}
N 3380 -200 4080 -200 {lab=line}
N 3380 -40 3400 -40 {lab=line}
N 3460 100 3460 300 {lab=out_cold}
N 3460 300 4160 300 {lab=out_cold}
N 3500 -300 3500 -100 {lab=vdd}
N 3500 -300 4200 -300 {lab=vdd}
N 3540 100 3540 340 {lab=out_hot}
N 3540 340 4240 340 {lab=out_hot}
N 3600 0 3630 0 {lab=x5}
N 3760 20 3830 20 {lab=sel[5]}
N 3910 20 3940 20 {lab=ga6}
N 3940 20 3940 160 {lab=ga6}
N 3940 20 4020 20 {lab=ga6}
N 4020 20 4100 20 {lab=ga6}
N 4020 160 4070 160 {lab=gb6}
N 4070 60 4070 110 {lab=gb6}
N 4070 60 4100 60 {lab=gb6}
N 4070 110 4070 160 {lab=gb6}
N 4080 -200 4080 -40 {lab=line}
N 4080 -40 4100 -40 {lab=line}
N 4160 100 4160 300 {lab=out_cold}
N 4160 300 4400 300 {lab=out_cold}
N 4200 -300 4200 -100 {lab=vdd}
N 4240 100 4240 340 {lab=out_hot}
N 4240 340 4400 340 {lab=out_hot}
N 4300 0 4330 0 {lab=x6}
C {unit_cell.sym} 0 0 0 0 {name=xref m=4}
C {unit_cell.sym} 700 0 0 0 {name=xu1 m=40}
C {driver.sym} 370 20 0 0 {name=xcold1}
C {driver.sym} 480 160 0 0 {name=xhot1}
C {unit_cell.sym} 1400 0 0 0 {name=xu2 m=40}
C {driver.sym} 1070 20 0 0 {name=xcold2}
C {driver.sym} 1180 160 0 0 {name=xhot2}
C {unit_cell.sym} 2100 0 0 0 {name=xu3 m=40}
C {driver.sym} 1770 20 0 0 {name=xcold3}
C {driver.sym} 1880 160 0 0 {name=xhot3}
C {unit_cell.sym} 2800 0 0 0 {name=xu4 m=40}
C {driver.sym} 2470 20 0 0 {name=xcold4}
C {driver.sym} 2580 160 0 0 {name=xhot4}
C {unit_cell.sym} 3500 0 0 0 {name=xu5 m=40}
C {driver.sym} 3170 20 0 0 {name=xcold5}
C {driver.sym} 3280 160 0 0 {name=xhot5}
C {unit_cell.sym} 4200 0 0 0 {name=xu6 m=40}
C {driver.sym} 3870 20 0 0 {name=xcold6}
C {driver.sym} 3980 160 0 0 {name=xhot6}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 660 0 1 {name=Mdiode1
l=6.5u
w=1u
ng=1
m=200
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 760 0 1 {name=Mdiode2
l=6.5u
w=1u
ng=1
m=200
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 660 0 0 {name=Msink1
l=6.5u
w=1u
ng=1
m=168
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 760 0 0 {name=Msink2
l=6.5u
w=1u
ng=1
m=168
model=sg13_lv_nmos
spiceprefix=X
}
C {trim_unit.sym} 100 750 0 0 {name=xbit0}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 580 0 0 {name=Mline0
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 580 0 1 {name=Mvdd0
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {inverter.sym} 320 580 0 1 {name=xinv0}
C {trim_unit.sym} 700 750 0 0 {name=xbit1[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 580 0 0 {name=Mline1
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 580 0 1 {name=Mvdd1
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {inverter.sym} 920 580 0 1 {name=xinv1}
C {trim_unit.sym} 1300 750 0 0 {name=xbit2[3:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 580 0 0 {name=Mline2
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 580 0 1 {name=Mvdd2
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {inverter.sym} 1520 580 0 1 {name=xinv2}
C {trim_unit.sym} 1900 750 0 0 {name=xbit3[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 580 0 0 {name=Mline3
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 580 0 1 {name=Mvdd3
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {inverter.sym} 2120 580 0 1 {name=xinv3}
C {trim_unit.sym} 2500 750 0 0 {name=xbit4[15:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 580 0 0 {name=Mline4
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 580 0 1 {name=Mvdd4
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {inverter.sym} 2720 580 0 1 {name=xinv4}
C {trim_unit.sym} 3100 750 0 0 {name=xbit5[31:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 580 0 0 {name=Mline5
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 580 0 1 {name=Mvdd5
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {inverter.sym} 3320 580 0 1 {name=xinv5}
C {lab_wire.sym} -200 300 0 0 {name=l1 sig_type=std_logic lab=line}
C {lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 60 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 0 0 1 {name=l4 sig_type=std_logic lab=xr}
C {lab_pin.sym} 830 0 0 1 {name=l5 sig_type=std_logic lab=x1}
C {lab_pin.sym} 260 20 0 0 {name=l6 sig_type=std_logic lab=sel[0]}
C {lab_wire.sym} 520 20 0 0 {name=l7 sig_type=std_logic lab=ga1}
C {lab_wire.sym} 570 110 0 0 {name=l8 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 370 -20 1 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 370 60 3 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 120 1 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 200 3 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1530 0 0 1 {name=l13 sig_type=std_logic lab=x2}
C {lab_pin.sym} 960 20 0 0 {name=l14 sig_type=std_logic lab=sel[1]}
C {lab_wire.sym} 1220 20 0 0 {name=l15 sig_type=std_logic lab=ga2}
C {lab_wire.sym} 1270 110 0 0 {name=l16 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 1070 -20 1 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1070 60 3 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 120 1 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 200 3 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2230 0 0 1 {name=l21 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1660 20 0 0 {name=l22 sig_type=std_logic lab=sel[2]}
C {lab_wire.sym} 1920 20 0 0 {name=l23 sig_type=std_logic lab=ga3}
C {lab_wire.sym} 1970 110 0 0 {name=l24 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 1770 -20 1 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1770 60 3 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 120 1 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 200 3 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2930 0 0 1 {name=l29 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2360 20 0 0 {name=l30 sig_type=std_logic lab=sel[3]}
C {lab_wire.sym} 2620 20 0 0 {name=l31 sig_type=std_logic lab=ga4}
C {lab_wire.sym} 2670 110 0 0 {name=l32 sig_type=std_logic lab=gb4}
C {lab_pin.sym} 2470 -20 1 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2470 60 3 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 120 1 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 200 3 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3630 0 0 1 {name=l37 sig_type=std_logic lab=x5}
C {lab_pin.sym} 3060 20 0 0 {name=l38 sig_type=std_logic lab=sel[4]}
C {lab_wire.sym} 3320 20 0 0 {name=l39 sig_type=std_logic lab=ga5}
C {lab_wire.sym} 3370 110 0 0 {name=l40 sig_type=std_logic lab=gb5}
C {lab_pin.sym} 3170 -20 1 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3170 60 3 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 120 1 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 200 3 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4330 0 0 1 {name=l45 sig_type=std_logic lab=x6}
C {lab_pin.sym} 3760 20 0 0 {name=l46 sig_type=std_logic lab=sel[5]}
C {lab_wire.sym} 4020 20 0 0 {name=l47 sig_type=std_logic lab=ga6}
C {lab_wire.sym} 4070 110 0 0 {name=l48 sig_type=std_logic lab=gb6}
C {lab_pin.sym} 3870 -20 1 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3870 60 3 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 120 1 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 200 3 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 510 1 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 580 1 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 660 0 0 {name=l55 sig_type=std_logic lab=d0}
C {lab_pin.sym} -70 580 0 0 {name=l56 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 390 580 0 1 {name=l57 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 320 540 1 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 620 3 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10 750 0 0 {name=l60 sig_type=std_logic lab=iref}
C {lab_pin.sym} 800 510 1 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 580 1 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_wire.sym} 700 660 0 0 {name=l63 sig_type=std_logic lab=d1}
C {lab_pin.sym} 530 580 0 0 {name=l64 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 990 580 0 1 {name=l65 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 920 540 1 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 620 3 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 610 750 0 0 {name=l68 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1400 510 1 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 580 1 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 660 0 0 {name=l71 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1130 580 0 0 {name=l72 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 1590 580 0 1 {name=l73 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 1520 540 1 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 620 3 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1210 750 0 0 {name=l76 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2000 510 1 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 580 1 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1900 660 0 0 {name=l79 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1730 580 0 0 {name=l80 sig_type=std_logic lab=trim[3]}
C {lab_pin.sym} 2190 580 0 1 {name=l81 sig_type=std_logic lab=trim[3]}
C {lab_pin.sym} 2120 540 1 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 620 3 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1810 750 0 0 {name=l84 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2600 510 1 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 580 1 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2500 660 0 0 {name=l87 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2330 580 0 0 {name=l88 sig_type=std_logic lab=trim[4]}
C {lab_pin.sym} 2790 580 0 1 {name=l89 sig_type=std_logic lab=trim[4]}
C {lab_pin.sym} 2720 540 1 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 620 3 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2410 750 0 0 {name=l92 sig_type=std_logic lab=iref}
C {lab_pin.sym} 3200 510 1 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 580 1 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3100 660 0 0 {name=l95 sig_type=std_logic lab=d5}
C {lab_pin.sym} 2930 580 0 0 {name=l96 sig_type=std_logic lab=trim[5]}
C {lab_pin.sym} 3390 580 0 1 {name=l97 sig_type=std_logic lab=trim[5]}
C {lab_pin.sym} 3320 540 1 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 620 3 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3010 750 0 0 {name=l100 sig_type=std_logic lab=iref}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -600 860 0 1 {name=p2 lab=vss}
C {ipin.sym} -700 560 0 0 {name=p3 lab=iref}
C {ipin.sym} -700 380 0 0 {name=p4 lab=trim[5:0]}
C {ipin.sym} -700 420 0 0 {name=p5 lab=sel[5:0]}
C {opin.sym} 4400 300 0 0 {name=p6 lab=out_cold}
C {opin.sym} 4400 340 0 0 {name=p7 lab=out_hot}
