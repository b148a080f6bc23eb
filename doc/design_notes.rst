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
The frame pair took 17 min 25 s of CPU at tt on the schematic in its first timed run, and 19 min 8 s in `signoff sim signoff/tile.toml frame --corner tt` with six other simulations sharing the machine. Both are over the plan's budget of 10 minutes a corner. The 1 ns print step still caps the step through the two 1 us displays and the settling after each VCOM ramp, and every write cycle forces small steps at its pin edges.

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

Column control charge
---------------------
The col_io bench runs one col_io, one sense_amp and a column of 16 pixel9t cells on the 5 ns table, with col_io, the sense amplifier, the cells and the kit pin buffers each on its own supply. Every charge below is integrated from the pre_n fall to 3 ns after the pre_n rise, so the window also covers the write driver turning on. The bit line's own recharge is its charge, read from a known-current charging curve of blb at rest, between its level as the precharge gate starts to fall and its level as it starts to rise.

Figures of the col_io bench on the schematic, from `signoff sim signoff/tile.toml col_io --corner CORNER` at each corner:

==================================  =======  =======  =======  =======  =======
Figure                              tt       ss       ff       sf       fs
==================================  =======  =======  =======  =======  =======
control_we_low_fc                   12.6     11.0     15.2     11.2     11.1
control_we_high_fc                  24.9     21.8     29.7     22.0     22.1
write_blb_precharge_fc              46.8     42.9     52.4     41.9     41.9
write_blb_recharge_fc               20.9     20.0     21.7     18.7     18.8
write_excess_over_control_fc        1.1      1.1      1.0      1.2      1.0
break_before_make_ps                58       106      37       80       64
bitline_cap_ff                      15.3     16.5     14.1     15.3     15.3
col_write_errors, col_read_errors   0, 0     0, 0     0, 0     0, 0     0, 0
read_split_at_sae_mv                1233     1105     1359     1110     1107
==================================  =======  =======  =======  =======  =======

The write driver does not fight the precharge. A write that follows a write draws 46.8 fC at tt, which is the 20.9 fC recharge of its bit lines plus 25.9 fC, and that excess is within 1.1 fC of the 24.9 fC drawn by the same pulse when both bit lines start at VDD. On both pre_n edges the enable stays below 0.1 VDD while the precharge gate is below 0.9 VDD, with at least 37 ps to spare (ff). A fight would add hundreds of femtocoulombs.

The 35 fC that the first cut of this bench reported for a pulse with both bit lines at VDD was mostly a bit-line recharge. Its stimulus held we high from 0 ns, so the enabled write driver pulled blb down before the first precharge, and the data latch also came out of the operating point opposite to d and flipped in that pulse. The bench now keeps we low until the second measured pulse and loads the latch with a pulse at 0 ns.

The control charge is still larger than the bit line's own charge. To split it by stage, a copy of col_io with every PMOS on its own supply was run through the same stimulus at tt (the copy is not kept in the project). Per pulse:

===============================================  ==============  ==================
Stage (nodes)                                    Idle, we low    Write after write
===============================================  ==============  ==================
pre_n input pair (pre_b, pre_t)                  4.5 fC          4.6 fC
Write enable (wen_b, wen, enable gates)          0               6.8 fC
Precharge gate (pch_gb, pch_g, latch clock)      8.0 fC          8.0 to 8.7 fC
Data input pair and latch (d_b, d_t, dl_b, dl)   0               4.1 to 6.3 fC
sense_amp supply                                 0               0.6 fC at most
Cells                                            0               0
===============================================  ==============  ==================

The data stage costs 4.1 fC when d rises and 6.3 fC when it falls, and only when d changes. The we input pair adds 2.0 fC in a cycle where we changes. The kit pin buffers of the bench draw a further 28.6 fC, which is not tile charge. At about 25 fC a write pulse, the 512 column writes of a frame pair (16 columns, 32 writes) take about 15 pJ of column control at tt, next to about 13 pJ for the bit lines, where the energy budget allows 6 pJ for pin buffers and column control together.

Fix, not made yet:

- Within col_io, pch_g can come from one NAND2 of pre_b and wen_b in place of the NOR2 and its inverter, and the data latch clocked from wen and wen_b, since those also open it only once the enable is off. This removes the pch_gb node and the latch clock load on pch_g, roughly 2 to 3 fC a pulse once the wider NAND2 inputs are counted. The leakage stacks and long PMOS on switching nodes (pre_buf_n1 and n2, pg_drv_n and n2, wen_p at L = 0.35 um) cost another 1 to 2 fC, to be traded against the 0.20 uA periphery share.
- About 20 fC of every pulse is the same pch_g and wen logic repeated in all 16 columns. One generator driving the 16 columns would leave each column its precharge, equaliser, latch clock and enable gates with their local wire (about 7 fC, estimated from the kit's gate capacitance) plus a sixteenth of the generator and of three 64 um lines, about 11 fC in all, which would save about 5 pJ a frame pair. This changes the ports of col_io and the rule that each input enters through its own inverter pair, so it needs the same review as the plan.

A read also discharges its bit line almost fully (1.23 V of split at sae at tt), because 16 cells load it lightly, so each read costs a full recharge as well.

Column bench run time
---------------------
The first cut of the col_io bench took 102 s of CPU at tt with its 20 ps step cap over 340 ns and a second copy of the column for the capacitance curve. The curve now runs on the measured column after its last read, the run stops at 186 ns, and the maximum step is 0.1 ns with the PWL breakpoints forcing small steps at the edges. It takes 14 s of CPU at tt, and its charges agree within 2 % with a run capped at 20 ps.

Decoder bench run time
----------------------
The first cut of the decoder bench did not finish within 10 minutes at tt. It stepped 10 ps over 320 ns with the whole 256-cell array as the word-line load, and started from an operating point of 256 latches. The bench now stops after the sixth address at 120 ns, caps the step at 0.5 ns, sets every latch by .ic and starts with uic, and uses KLU. It takes 75 s of CPU at tt, 77 s at ss and 79 s at ff. The figures below come from `signoff sim signoff/tile.toml decoder --corner CORNER` on the schematic. Its standby window was dropped, since the standby bench measures the whole tile.

==========================  =======  =======  =======
Figure                      tt       ss       ff
==========================  =======  =======  =======
wl_en_to_wl_rise_ns         0.58     0.94     0.43
wl_en_to_wl_fall_ns         0.56     0.94     0.39
wl_en_to_wl_off_ns          0.65     1.10     0.46
wrong_wl                    0        0        0
==========================  =======  =======  =======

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

Array layout
------------
The array is drawn by layout/pixel_array.py from the kit's sg13_lv_nmos and sg13_lv_pmos PCells, and ``make layout`` writes build/gds/pixel_array.gds. A pixel9t cell has three device bands: the latch NMOS at the bottom, the PMOS in an n-well strip that runs along the row, and the two electrode pull-downs at the top. The latch halves are mirror images about the cell's vertical axis, so both inverters and both access devices have the same shape and contacts. The cross-coupling takes two Metal1 tracks between the NMOS and PMOS bands. The electrode driver's gates on qb share one poly strip through the well edge.

A quad places four pixel9t cells with a hold strip between the second and the third. The strip contains the shared Hold PMOS, the n-well tap, two substrate taps and the vertical vdd and vss straps. The quads are stepped 4 x 16 and are not mirrored.

=======  ==============================================================
Layer    Use
=======  ==============================================================
Metal1   device wiring, vss rails on the row boundaries
Metal2   wl and vdd along each row, vh within each quad
Metal3   bl and blb along each column, vdd and vss straps in each strip
Metal4   holdb along each row
Metal5   electrode plates
=======  ==============================================================

The electrode plates are spread evenly over the quad, strip included, so the electrode pitch is uniform although the cells are not.

=============================  ====================
Dimension                      Value
=============================  ====================
Pixel pitch (electrode plate)  5.04 x 4.02 um
Array pitch (quad step)        20.16 x 4.02 um
pixel9t cell                   4.44 x 4.02 um
Hold strip width               2.40 um
Array                          80.64 x 64.32 um
=============================  ====================

doc/pixel_quad.png shows one quad up to Metal3 and is rendered from the GDS by layout/render_quad.py (``klayout -zz -r layout/render_quad.py`` after ``make layout``).

The quad's estimated wire loads are removed from the schematic, since the extracted capacitance replaces them and LVS compares against the schematic. The extracted netlist of ``signoff run signoff/array.toml`` (Magic, capacitance only) gives the following wiring capacitance per net, ground and coupling capacitors summed:

==============  ======================================  ==========
Net             Extracted                               Estimate
==============  ======================================  ==========
bl, blb         16 to 20 fF (9 fF for bl0 at the edge)  11.2 fF
wl              18 to 19 fF                             11.2 fF
holdb           24 fF                                   11.2 fF
Electrode       3.3 to 4.6 fF                           1 fF
vh, per quad    6.7 fF                                  none
==============  ======================================  ==========

The electrode plate over the row and column lines triples the electrode's wiring load, and holdb carries twice its estimate. The tile's hold, peak and frame results so far come from the schematic with the estimates, and must be rerun on the extracted array. Note that signoff/tile.toml still simulates the array from its schematic, which no longer carries any wire load.

Array bench
-----------
The array bench runs the extracted array between schematic col_io, sense_amp and hold_stage instances, on the 20 ns cycle of the architecture. Rows 0 and 15 start opposite to the words written, so every cell of both rows must flip. The bench writes zeros to row 0 and ones to row 15, reads both rows through the sense amplifiers, and then raises Hold for row 15 at 81 ns. Every latch of rows 0 and 15 must show q - qb beyond 0.9 VDD with the expected sign before the writes, after them and before the Hold edge. The figure is the time from holdb15 at 50 % to the slowest of row 15's 16 electrodes at 0.9 VDD. With all ones in row 15, the four electrodes of each quad share their Hold PMOS, as in the hold bench.

Results on the extracted array from ``signoff run signoff/array.toml -j 2``:

======  ============  ===========  ============  =============================
Corner  row15_t90_ns  Read errors  Latch errors  ngspice time, one thread
======  ============  ===========  ============  =============================
tt      0.950         0            0             82 s
ss      1.506         0            0             80 s
ff      0.696         0            0             88 s
======  ============  ===========  ============  =============================

The limit of 2.5 ns is the electrode budget at ss in the PulsePixelTile architecture (section Budgets). The first cut of the bench began with an idle cycle and took 122 s at tt with reltol 1e-4 and a 0.2 ns maximum step. Without the idle cycle it still took 120 s and gave 0.945 ns (``signoff sim signoff/array.toml array --corner tt``). The array configuration therefore uses reltol 3e-4 and the bench a 0.5 ns maximum step, which gives 0.950 ns at tt.

signoff holds a row of a kind analog configuration to extracted blocks only. Because col_io, sense_amp and hold_stage are listed cells with no layout, it reports the row as met on the schematic and fails it, and signoff/pending lists it.

The layout test bug (tests/faults/blb_via_unmirrored.patch) places the bit-line riser's via at its unmirrored position in both latch halves. The kit's DRC deck finds nothing in the patched GDS, and LVS reports blb0 to blb15 each without the 16 access devices of its column.
