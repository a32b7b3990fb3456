print and wrdata output in the form the bank's benches write
v1 a 0 0.3
r1 a 0 110
.control
set numdgt = 12
set wr_singlescale
set wr_vecnames
op
let states = 6
let cold_1 = -i(v1)
let hot_1 = i(v1)
print states cold_1 hot_1 >> format.txt
dc v1 0 0.6 0.1
wrdata sweep_1.txt -i(v1)
.endc
.end
