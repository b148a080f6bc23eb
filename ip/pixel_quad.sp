.include pixel9t.sp

.subckt pixel_quad bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl holdb e0 e1 e2 e3 vdd vss
xc0 bl0 blb0 wl holdb vh e0 vdd vss pixel9t
xc1 bl1 blb1 wl holdb vh e1 vdd vss pixel9t
xc2 bl2 blb2 wl holdb vh e2 vdd vss pixel9t
xc3 bl3 blb3 wl holdb vh e3 vdd vss pixel9t

* SHARED HOLD PMOS
xpd1 vh holdb vdd vdd sg13_lv_pmos w=0.60u l=0.13u $ twice a driver, four electrodes share it

.ends pixel_quad
