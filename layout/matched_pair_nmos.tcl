source lib/matched_pair.tcl

drc off
load matched_pair_nmos
prim::matched_pair_draw [prim::matched_pair_check {type nmos w 2 l 0.5 fingers 4 dummies 2}]
prim::write_cell matched_pair_nmos
quit -noprompt
