* the stacks of the 3 x 3 pmos array at another gate length
.subckt array d g s b
XM1 d g s b sg13_lv_pmos w=24u l=0.6u ng=6 m=8
.ends
