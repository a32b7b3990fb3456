* a model that is no kit transistor and no subcircuit
.subckt array d g s b
XM1 d g s b sg13_lv_pmos w=24u l=0.5u ng=6 m=8
XM2 d g s b nokit_pmos w=24u l=0.5u ng=6 m=1
.ends
