.subckt bank vdd vss
XMsink1 line iref mid vss sg13_lv_nmos w=8u l=6.5u ng=1 m=21
R1 line vss 1k
xcold1 sel vss vdd vss driver
.ends
.subckt driver in out vdd vss
XMN out in vss vss sg13_lv_nmos w=20u l=0.13u ng=2 m=1
Vprobe out probe 0
.ends
