* two copies of the 2 x 1 nmos array
.subckt apart d g s b
xsmall d g s b small m=2
.ends

.subckt small d g s b
XM1 d g s b sg13_lv_nmos w=4u l=1u ng=2 m=2
.ends
