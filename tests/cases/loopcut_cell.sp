* loop-cut case: a 6T cell between other subcircuits, lower case, continuation lines
.subckt other_inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=0.3u l=0.13u
XP y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends other_inv

.subckt arasnap_bitcell bl blb wl vdd vss
* inverter driving q
xpdq q qb vss vss sg13_lv_nmos
+ w=0.4u l=0.13u
xpuq q qb vdd vdd sg13_lv_pmos w=0.15u l=0.18u
* inverter driving qb, source and drain written the other way round
xpdb vss q qb vss sg13_lv_nmos w=0.4u l=0.13u
xpub qb q vdd vdd sg13_lv_pmos w=0.15u l=0.18u
xpgq bl wl q vss sg13_lv_nmos w=0.2u l=0.13u
xpgb blb wl qb vss sg13_lv_nmos w=0.2u l=0.13u
.ends arasnap_bitcell

.subckt arasnap_user a b w vdd vss
x1 a b w vdd vss arasnap_bitcell
.ends arasnap_user
