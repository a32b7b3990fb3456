source lib/matched_pair.tcl

drc off
load matched_pair_wide
prim::matched_pair_draw [prim::matched_pair_check {type pmos w 10 l 0.13 fingers 8 dummies 1}]
prim::write_cell matched_pair_wide
quit -noprompt
