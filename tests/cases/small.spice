* hand-made extracted netlist: two devices, one resistor, two capacitors
.subckt unit_cell s g x ga da gb db
X0 x g s__1 s sg13_lv_pmos w=10u l=4u
X1 da ga x s sg13_lv_pmos w=10u l=2u
+ ad=1p
R0 s s__1 1.5
C0 x 0 1f
C1 da g 2f
.ends unit_cell
