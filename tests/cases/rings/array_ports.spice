* an instance with one node fewer than its subcircuit has ports
.subckt array d g s b
xhalf d g s half
.ends

.subckt half d g s b
XM1 d g s b sg13_lv_pmos w=24u l=0.5u ng=6 m=8
.ends
