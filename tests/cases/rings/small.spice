* two active cells of two fingers in a 2 x 1 nmos array
.subckt small d g s b
XM1 d g s b sg13_lv_nmos w=4u l=1u ng=2 m=2
.ends
