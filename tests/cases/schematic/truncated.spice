.subckt bank vdd vss
XMsink1 line iref mid vss sg13_lv_nmos w=8u l=6.5u ng=1 m=21
XMsink2 mid iref vss vss sg13_lv_nmos w=8u l=6.5u ng=1 m=21
