source lib/matched_pair.tcl

drc off
load matched_pair
prim::matched_pair_draw [prim::matched_pair_check {type pmos w 4 l 1 fingers 2 dummies 1}]
prim::write_cell matched_pair
quit -noprompt
