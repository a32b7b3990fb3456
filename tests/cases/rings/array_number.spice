* a width that is no number
.subckt array d g s b
XM1 d g s b sg13_lv_pmos w=wide l=0.5u ng=6 m=8
.ends
