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

Cell margins
------------
The margins bench runs DC sweeps on one pixel9t with the loads it has in the array: the 5 fF liquid-crystal load from its electrode to VCOM, and the shared Hold PMOS on vh with Hold low, so holdb is high. The word line and holdb come from kit buffers. The bit lines are ideal sources, because their level is the measured quantity. Each run is one mismatch sample.

- Write margin. Each write sweep starts with the word line low from a .nodeset state and raises it to VDD with both bit lines at VDD. It then pulls one bit line from VDD to 0 in 1 mV steps. The bit-line level at which q and qb cross is the margin of that side, and the smaller side is the figure.
- Read SNM. With the word line and both bit lines at VDD, one inner node is forced through 1 ohm to follow the other along a line of slope one (q = qb - d, then qb = q + d). This breaks the loop at that node alone, so each half-cell is traced on the sample's own transistors and on the same 1 mV grid of d. Along each line the two curves differ in q + qb by twice the side of the square whose diagonal lies on that line. The largest square between the metastable crossing and each stable point is that lobe's square, and the smaller lobe is the figure. A raster search for the largest square on the exported curves of three samples agreed with the bench within 0.5 mV.
- Checks. The first point of each write sweep must show the latch holding its set data, q - qb beyond 0.9 VDD with the expected sign. The cell must flip only after the word line has reached VDD, and must be written at the last point. The forced node must stay within 1 mV of its line, and the two halves must cross once (a monostable cell, SNM 0) or three times. A failed check prints no figure.

Results on the schematic at tt, in mV. Nominal figures come from ``signoff sim signoff/tile.toml margins --corner tt --samples 0 --at vdd=1.08,1.0 --at temp=0,25,85``, and the worst of 100 samples from the same command with ``--samples 100 --at vdd=1.08 --at temp=0,85`` and with ``--samples 100 --at vdd=1.0 --at temp=0,85``.

======  ===========  =====================  ===================  =================  ===============
Supply  Temperature  Write margin, nominal  Write margin, worst  Read SNM, nominal  Read SNM, worst
======  ===========  =====================  ===================  =================  ===============
1.08 V  0 C          337.6                  265.6                215.4              169.6
1.08 V  25 C         345.6                                       210.4
1.08 V  85 C         365.6                  292.6                196.0              152.0
1.0 V   0 C          299.6                  226.6                202.8              156.4
1.0 V   85 C         326.6                  254.6                185.3              140.7
1.2 V   25 C         402.6                                       228.2
======  ===========  =====================  ===================  =================  ===============

The worst write margin is at 0 C and the worst read SNM at 85 C at both supplies. The spread is about 27 mV (one sigma) on each side of the write margin and 17 mV on each lobe. At DC the driver gates on qb carry no current, so the nominal cell is symmetric and both sides give the same figure. The first-cut figures in the Budgets section of the PulsePixelTile architecture (338 and 215 mV nominal at 0 C, 261 and 151 mV worst) agree within 5 mV.

Metastable start of the write sweeps
------------------------------------
With a .nodeset on q and qb alone, the first point of a write sweep fell back to gmin stepping in 79 of 100 samples at 1.08 V, 0 C. In 4 of them it settled at the metastable point (q - qb of 9 mV), and the latch check rejected the run. The bench now also sets the bit lines, word line, holdb, vh and the electrode. Since then 1 of 400 sample runs needed gmin stepping, and its first point passed the check.

Read disturb and the latch check
--------------------------------
In the read condition the low node of the cell rests at about 0.15 V at 1.08 V, so q - qb is about 0.93 V, under the 0.97 V that the 0.9 VDD check asks for. The write sweeps therefore begin with the word line low and raise it within the sweep.

Hold check blind to wrong data
------------------------------
The hold bench accepted every latch whose q and qb were more than 0.9 VDD apart. A latch in row 7 left without an initial condition resolved to zero before the check at 1.95 ns and passed it, and the bench printed 3.603 ns. The check now asks for q - qb above 0.9 VDD, so every latch must hold the ones that the bench set. The unset-latch test bug (tests/faults/unset_latch.patch) makes both the margins and the hold bench print no figure, for their latch checks alone.
