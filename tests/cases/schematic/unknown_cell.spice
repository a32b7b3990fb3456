.subckt bank vdd vss
xu1 vdd line x1 ga1 out_cold gb1 out_hot unit_cell m=40
.ends
