** guard ring with its port renamed
.subckt guard_ring vdd_ring
*.PININFO vdd_ring:B
.ends
