* a subcircuit that calls itself
.subckt array d g s b
xself d g s b array
.ends
