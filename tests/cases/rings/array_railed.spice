* the stacks of the 3 x 3 pmos array with their gates on the body net
.subckt array d g s b
XM1 d b s b sg13_lv_pmos w=24u l=0.5u ng=6 m=8
.ends
