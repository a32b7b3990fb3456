* five active stacks of the 3 x 3 pmos array 3.5 um wide and three 4 um wide
.subckt array d g s b
XM1 d g s b sg13_lv_pmos w=21u l=0.5u ng=6 m=5
XM2 d g s b sg13_lv_pmos w=24u l=0.5u ng=6 m=3
.ends
