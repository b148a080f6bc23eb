* two columns of bit lines, values in the forms Magic writes and with suffixes
.subckt pair bl0 bl1 blb0 blb1 vss
Cw0 bl0 vss 1e-14
Cw1 blb0 vss 6f
Cw2 bl1 vss 8e-15
Cw3 blb1 vss 10f
Cw4 bl0 blb0 3e-15
Cw5 blb0 bl1
+ 2e-15
Cw6 bl1 blb1 1e-15
Cw7 bl0 bl1 0.5f
X0 bl0 wl0 q0 vss sg13_lv_nmos w=0.15u l=0.13u
.ends pair
