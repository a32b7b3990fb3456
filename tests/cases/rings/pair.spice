* the 3 x 3 pmos array A and the 2 x 1 nmos array B, each in a subcircuit of its own
.subckt pair d g s b
xa d g s b array_a
xb d g s b array_b
.ends

.subckt array_a d g s b
XM1 d g s b sg13_lv_pmos w=24u l=0.5u ng=6 m=8
.ends

.subckt array_b d g s b
XM1 d g s b sg13_lv_nmos w=4u l=1u ng=2 m=2
.ends
