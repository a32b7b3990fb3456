** guard ring with a pmos tied to its port
.subckt guard_ring vdd
*.PININFO vdd:B
XM1 vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
