.include pixel9t.sp

.subckt pixel_quad bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl holdb e0 e1 e2 e3 vdd vss
xc0 bl0 blb0 wl holdb vh e0 vdd vss pixel9t
xc1 bl1 blb1 wl holdb vh e1 vdd vss pixel9t
xc2 bl2 blb2 wl holdb vh e2 vdd vss pixel9t
xc3 bl3 blb3 wl holdb vh e3 vdd vss pixel9t

* SHARED HOLD PMOS
xpd1 vh holdb vdd vdd sg13_lv_pmos w=0.60u l=0.13u $ twice a driver, four electrodes share it

* WIRE LOADS
* One quad spans 4 um of bit line and 16 um of word and Hold line. These go
* when the drawn array replaces the schematic.
xwbl0 bl0 vss cparasitic c=0.7f
xwbl1 bl1 vss cparasitic c=0.7f
xwbl2 bl2 vss cparasitic c=0.7f
xwbl3 bl3 vss cparasitic c=0.7f
xwblb0 blb0 vss cparasitic c=0.7f
xwblb1 blb1 vss cparasitic c=0.7f
xwblb2 blb2 vss cparasitic c=0.7f
xwblb3 blb3 vss cparasitic c=0.7f
xwwl wl vss cparasitic c=2.8f
xwhold holdb vss cparasitic c=2.8f
xwe0 e0 vss cparasitic c=1f $ electrode plate to the layers below
xwe1 e1 vss cparasitic c=1f
xwe2 e2 vss cparasitic c=1f
xwe3 e3 vss cparasitic c=1f
.ends pixel_quad
