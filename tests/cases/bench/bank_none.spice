.subckt bank_core vdd vss iref trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] sel[5] sel[4] sel[3] sel[2] sel[1] sel[0] out_cold out_hot
R1 vdd vss 1k
.ends
