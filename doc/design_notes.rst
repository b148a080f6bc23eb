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
