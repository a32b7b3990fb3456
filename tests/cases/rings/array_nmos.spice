* the stacks of the 3 x 3 pmos array as nmos
.subckt array d g s b
XM1 d g s b sg13_lv_nmos w=24u l=0.5u ng=6 m=8
.ends
