** ports in an order of their own, split over a continuation line
.subckt bank out_hot sel[0] sel[1] sel[2] sel[3] sel[4] sel[5] iref vss trim[0] trim[1] trim[2]
+ trim[3] trim[4] trim[5] vdd out_cold
R1 vdd vss 1k
.ends
