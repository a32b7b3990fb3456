* the eight stacks in two subcircuits, one of its lines continued
.subckt array d g s b
xleft d g s b half m=2
xright d g s b half
+ m=2
.ends

.subckt half d g s b
XM1 d g s b sg13_lv_pmos w=8u l=500n ng=2 m=6
.ends
.end
