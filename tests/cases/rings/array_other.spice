* the stacks in a subcircuit of another name
.subckt stacks d g s b
XM1 d g s b sg13_lv_pmos w=24u l=0.5u ng=6 m=8
.ends
