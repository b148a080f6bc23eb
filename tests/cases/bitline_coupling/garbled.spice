* a capacitor whose value was cut off in the copy
.subckt pair bl0 bl1 blb0 blb1 vss
Cw0 bl0 vss 1e-14
Cw1 blb0 bl1 2e-1x5
Cw2 bl1 vss 8e-15
.ends pair
