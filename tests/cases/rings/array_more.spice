* one active stack more than the 3 x 3 pmos array draws
.subckt array d g s b
XM1 d g s b sg13_lv_pmos w=24u l=0.5u ng=6 m=9
.ends
