Design notes
============

Unpowered array
---------------
The first frame runs showed every latch near 0.4 V. ngspice rewrote a node named vdd near the end of the 322-node xarray line into the parameter {vdd}, a new floating node, so the array had no supply. We name the supply vpwr inside tile_core.

Slow frame runs
---------------
A 20 ps maximum time step made the frame bench crawl, and the initial operating point of the whole tile took minutes of gmin stepping. The bench now uses a 1 ns print step and starts with uic, since every latch is written before it is checked.

Frame time
----------
The frame pair took 17 min 25 s of CPU at tt on the schematic, over the 15 minute budget of the plan.

Leakage sweep and sizing
------------------------
The leakage deck gives the off-current of one sg13_lv device with VDD across it, gate at its source, at ff, 1.32 V, 85 C (`signoff sim signoff/tile.toml leakage --corner ff`, kit device models). Figures in pA per device:

============  =======  =======  =======  =======  =======
Device, W     L 0.13   L 0.18   L 0.25   L 0.35   L 0.5
============  =======  =======  =======  =======  =======
NMOS 0.15 um  526      1194     2561     4206     5542
NMOS 0.3 um   528      1345     2816     4415     5553
NMOS 1.0 um   1879     4287     7956     11289    13119
PMOS 0.15 um  707      498      311      192      121
PMOS 0.3 um   1596     593      332      218      152
PMOS 1.0 um   4259     1284     691      461      333
============  =======  =======  =======  =======  =======

The NMOS leaks more as it gets longer (reverse short-channel effect, ten times from 0.13 to 0.5 um), and at 0.15 and 0.3 um it leaks the same per device, so every NMOS stays at minimum length and the pixel's NMOS at or near minimum width. The PMOS gains about five times from 0.13 to 0.25 um at 0.3 um width. We therefore lengthen the PMOS devices that sit off at rest (the col_io input and enable stages at 0.25 to 0.35 um, the sense amplifier's output latch at 0.35 um) and stack the NMOS of wide drivers that sit off at rest. The pixel keeps minimum-length devices in this cut. M_PD0 (0.30/0.13 um) is off with VDD across it in every display-state zero, 1.6 nA each and 0.41 uA over the array, which is the lever left for the standby row.

PWL edges late in the standby run
---------------------------------
The standby stimulus ended its Hold-high state with a zero-time step, because the generator printed times with six significant digits and 120660.1 ns became 120660 ns. The generator now prints ten digits, and a test checks that every PWL time rises.

Standby run time
----------------
With `.tran 10n` over 160 us the standby bench capped its step at 10 ns and was stopped after 20 minutes at ff. It now sets a 1 us maximum step. The run at ff (`signoff sim signoff/tile.toml standby --corner ff`, schematic) then finished in 14 min 37 s of CPU and gave 0.986 uA, worst with all zeros and Hold high (0.856 uA all ones with Hold high, 0.727 and 0.626 uA with Hold low). A 20 us scratch copy of the same run, with ngspice's statistics, took 3,078 accepted time points in 7 minutes: about 24 ms of device evaluation for each Newton iteration of the 3,300-device tile, and nearly every point inside the two 16-row writes that set the states. The quiet windows cost little with the longer step. Setting the states by .ic in place of the writes is the remaining lever on this bench's run time, and M_PD0 at L >= 0.25 um is the lever on its figure, which sits 1.4 % under the limit.
