* 270 active stacks of six fingers in an 18 x 15 pmos array
.subckt large d g s b
XM1 d g s b sg13_lv_pmos w=24u l=0.5u ng=6 m=270
.ends
