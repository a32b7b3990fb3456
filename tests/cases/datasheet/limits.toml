kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "ic"
figure = "dc.ic_ma"
min = 0.45
max = 0.55
unit = "mA"

[[spec]]
name = "headroom"
figure = "dc.iref_headroom_mv"
min = 450
unit = "mV"

[[spec]]
name = "agree"
figure = "dc.ratio_agree_ppm"
max = 10
unit = "ppm"

[[spec]]
name = "area"
figure = "bank.area_um2"
max = 30000
unit = "um2"
stretch = true
