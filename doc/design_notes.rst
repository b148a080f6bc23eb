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
The frame pair took 17 min 25 s of CPU at tt on the schematic in its first timed run, and 19 min 8 s in `signoff sim signoff/tile.toml frame --corner tt` with six other simulations sharing the machine, against the plan's budget of 10 minutes a corner. A 20 ns maximum step alone changed little, because the time goes into the write cycles, not into the displays. Each cycle has about ten pin edges, and each edge is followed by the decoder, word line, bit line and latch transitions, so a write cycle costs about 80 accepted time points whatever the step cap.

The lever is the tolerance. With ngspice's default reltol of 1e-3 in place of 1e-4, and a 20 ns step cap, a scratch copy of the first-cut bench on the first-cut pixel took 4,310 time points and 8 min 41 s at tt. It read 37.68 pJ by integrating the saved supply current, 4 % under the 39.27 pJ of the reltol = 1e-4 run, but 39.17 pJ from a charge integrator in the deck (a B source carrying i(vsource_vdd) into a 1 F capacitor), 0.25 % under, with 0 errors as before. The integrator's charge is integrated by the solver with the same formula as every device charge, so charge is conserved step by step, while the sampled current misses the narrow pulses between coarse points. This comparison with the first-cut design was run at tt only.

With every latch starting from .ic at the inverse of sub-frame A and the reads of sub-frame B taken row 15 first, the schematic tile with the estimated wire loads and the L = 0.25 um PMOS gave 0 frame errors and 0 read errors at all five corners at reltol = 1e-3, in 8 min 8 s (ff) to 9 min 32 s (fs) of CPU, and 40.09 pJ at tt. The energy rises by about 1 pJ over the first cut because every cell now flips in the first counted load.

The extracted array made the frame slower and less robust. Its coupling capacitors raise the matrix fill-in from 9,841 to 63,277 entries, and at reltol = 1e-3 the run at tt took 11 min 35 s. Three more settings were tried, each with `signoff sim signoff/tile.toml frame --corner CORNER` on the extracted array:

============================================  ======  ==========================================  ============
Setting                                       Corner  Outcome                                     CPU
============================================  ======  ==========================================  ============
reltol 1e-3                                   ss      timestep too small at 2.89 us               stopped
reltol 1e-3, trtol 14                         tt      timestep too small at 0.28 us               stopped
reltol 1e-3, itl4 40                          ss      timestep too small at 2.89 us               stopped
reltol 1e-3, abstol 1e-10, vntol 1e-5         tt      0 errors, 42.34 pJ                          11 min 27 s
reltol 1e-4                                   tt, ss  not finished within the bench's 20 minutes  over 20 min
reltol 3e-4                                   tt      0 errors, 41.44 pJ                          16 min 48 s
reltol 3e-4                                   ss      0 errors, 33.20 pJ                          15 min 52 s
reltol 5e-4                                   tt      0 errors, 41.77 pJ                          14 min 26 s
reltol 5e-4                                   ss      0 errors, 33.21 pJ                          13 min 55 s
============================================  ======  ==========================================  ============

The frame bench now uses reltol = 5e-4, which agrees with 3e-4 within 0.8 % at tt and 0.02 % at ss. Up to five runs shared the machine during these timings. The frame therefore stays over the plan's 10 minutes a corner, and signoff/pending lists it.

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

The NMOS leaks more as it gets longer (reverse short-channel effect, ten times from 0.13 to 0.5 um), and at 0.15 and 0.3 um it leaks the same per device, so every NMOS stays at minimum length and the pixel's NMOS at or near minimum width. The PMOS gains about five times from 0.13 to 0.25 um at 0.3 um width. We therefore lengthen the PMOS devices that sit off at rest (the col_io input and enable stages at 0.25 to 0.35 um, the sense amplifier's output latch at 0.35 um) and stack the NMOS of wide drivers that sit off at rest. In the first cut the pixel kept minimum-length devices, and M_PD0 (0.30/0.13 um) was off with VDD across it in every display-state zero, 1.6 nA each and 0.41 uA over the array. The standby run at ff then gave 0.986 uA, 1.4 % under the limit.

Pixel sizes for standby
-----------------------
M_PD0 and both latch pull-ups now have L = 0.25 um (0.30/0.25 and 0.15/0.25 um). M_PD1 stays at 0.60/0.13 um, because it sits off only with Hold low, where the tile draws least, and it carries the current of four electrodes on every Hold edge. The NMOS stay at minimum size. Figures on the schematic, each from one ``signoff sim signoff/tile.toml BENCH --corner CORNER`` run:

====================================  ===================  ===================
Figure                                Minimum-length PMOS  PMOS at L = 0.25 um
====================================  ===================  ===================
Standby, all ones, Hold low (ff)      0.626 uA             0.641 uA
Standby, all ones, Hold high (ff)     0.856 uA             0.778 uA
Standby, all zeros, Hold low (ff)     0.727 uA             0.528 uA
Standby, all zeros, Hold high (ff)    0.986 uA             0.589 uA
hold_delay (ss)                       6.20 ns              6.36 ns
Row 15 electrode from its holdb (ss)  0.90 ns              1.07 ns
hold_peak_ratio (tt)                  18.3 %               22.3 %
Write margin, nominal (tt, 1.2 V)     402.6 mV             487.6 mV
Read SNM, nominal (tt, 1.2 V)         228.2 mV             207.9 mV
====================================  ===================  ===================

The worst state is now all ones with Hold high, 0.778 uA, which meets the plan's 0.8 uA target for the tile at ff. In that state each pixel has both electrode NMOS off with VDD across them (about 1.05 nA together) and the 0.30 um pull-down of q off (about 0.5 nA), and none of them gains from a longer channel. The first-column figures with minimum-length PMOS came from the standby bench before it set its states by .ic, so they include the writes' own settling, which the agreement of the two windows bounds at 5 %.

PWL edges late in the standby run
---------------------------------
The standby stimulus ended its Hold-high state with a zero-time step, because the generator printed times with six significant digits and 120660.1 ns became 120660 ns. The generator now prints ten digits, and a test checks that every PWL time rises.

Standby run time
----------------
With `.tran 10n` over 160 us the standby bench capped its step at 10 ns and was stopped after 20 minutes at ff. A 1 us maximum step brought it to 14 min 37 s of CPU at ff, and nearly all of that went into the two 16-row writes that set its states (3,078 accepted time points in a 20 us scratch copy, about 24 ms of device evaluation for each Newton iteration of the 3,300-device tile).

The bench now sets every latch by .ic and the operating point, in two runs of 40 us (all ones, then all zeros through alterparam and reset). Hold rises at 20 us in each run, and the current is averaged over 10 to 15 us and 15 to 20 us of each state, which must agree within 5 %. At ff the second run takes 276 time points (70 of them rejected), and the whole bench 2 min 16 s of CPU (`signoff sim signoff/tile.toml standby --corner ff`, schematic), and the two windows of every state agree within 0.01 %. The operating point of each run takes about 200 of its 1,228 Newton iterations.

Column control charge
---------------------
The col_io bench runs one col_io, one sense_amp and a column of 16 pixel9t cells on the 5 ns table, with col_io, the sense amplifier, the cells and the kit pin buffers each on its own supply. Every charge below is integrated from the pre_n fall to 3 ns after the pre_n rise, so the window also covers the write driver turning on. The bit line's own recharge is its charge, read from a known-current charging curve of blb at rest, between its level as the precharge gate starts to fall and its level as it starts to rise.

The bench prints no figure unless every precharge brings both bit lines to within 1 % of VDD by the time the precharge gate starts to rise (the precharge window closes 5 ns after the pre_n fall), the enable stays below 0.1 VDD through the idle cycle and through every read, and the break-before-make gap is positive on both pre_n edges. Every precharge is checked, including those after a read or a write that left a line near 0 V. The figure precharge_time_ns is the longest time from the pre_n fall until such a line reaches 0.99 VDD.

Figures of the col_io bench on the schematic, from `signoff sim signoff/tile.toml col_io --corner CORNER -j 1` at each corner on the current column. The first row gives the same figure for the column before the cut described below, from the same command.

=====================================  =======  =======  =======  =======  =======
Figure                                 tt       ss       ff       sf       fs
=====================================  =======  =======  =======  =======  =======
control_we_high_fc, before the cut     24.9     21.8     29.7     22.0     22.1
control_we_high_fc                     21.2     18.6     25.3     18.6     19.0
control_we_low_fc                      10.6     9.2      12.7     9.4      9.3
write_blb_precharge_fc                 42.8     39.3     47.6     37.9     38.3
write_blb_recharge_fc                  20.3     19.5     21.2     18.1     18.3
write_excess_over_control_fc           1.2      1.2      1.2      1.1      1.0
break_before_make_ps                   52       100      36       74       53
precharge_end_low_mv                   1202     1082     1323     1082     1082
precharge_time_ns                      1.20     2.04     0.88     1.32     1.53
enable_idle_peak_mv                    11       9        18       10       8
bitline_cap_ff                         15.2     16.4     14.0     15.2     15.2
col_write_errors, col_read_errors      0, 0     0, 0     0, 0     0, 0     0, 0
read_split_at_sae_mv                   1223     1098     1347     1102     1099
=====================================  =======  =======  =======  =======  =======

The write driver does not fight the precharge. A write that follows a write draws 42.8 fC at tt, which is the 20.3 fC recharge of its bit lines plus 22.4 fC, and that excess is within 1.2 fC of the 21.2 fC drawn by the same pulse when both bit lines start at VDD. A fight would add hundreds of femtocoulombs.

The 35 fC that the first cut of this bench reported for a pulse with both bit lines at VDD was mostly a bit-line recharge. Its stimulus held we high from 0 ns, so the enabled write driver pulled blb down before the first precharge, and the data latch also came out of the operating point opposite to d and flipped in that pulse. The bench now keeps we low until the second measured pulse and loads the latch with a pulse at 0 ns.

Where the charge goes
~~~~~~~~~~~~~~~~~~~~~

To split the charge by stage, the col_io bench deck was run at sf with a copy of col_io in which every device has its own 0 V source on each terminal tied to VDD or VSS, and one on its gate (the copy is not kept in the project). The run goes to 100 ns with a 20 ps maximum step, and the col_io totals agree within 0.3 fC with control_colio_fc of the bench. Each stage below is the VDD charge of its devices over the bench's window in fC, before the cut and after it (before / after). The write after a write is the bench's window at 80 ns, where d rises.

=================================  ==============  ================  =================
Stage (nodes)                      Idle, we low    First write,      Write after
                                                   lines at VDD      write
=================================  ==============  ================  =================
pre_n input pair (pre_b, pre_t)    4.10 / 3.62     4.18 / 3.73       4.18 / 3.71
we input pair (we_b, we_t)         0               1.87 / 1.24       0
d input pair (d_b, d_t)            0               1.56 / 1.05       1.56 / 1.05
Precharge gate (pch_gb, pch_g)     7.26 / 5.88     7.62 / 6.28       7.71 / 6.33
Write enable (wen_b, wen)          0               4.36 / 3.31       6.20 / 4.72
Data latch (dl_b, dl)              0               1.92 / 2.49       2.04 / 2.28
Precharge and equaliser devices    0               0.22 / 0.16       19.31 / 19.46
col_io in all                      11.38 / 9.51    21.71 / 18.27     41.00 / 37.55
=================================  ==============  ================  =================

Nearly all of it is the swing of the control nodes themselves. The precharge gate pair and the enable pair each swing once in every write, and the pre_n pair in every pulse. Their largest loads were the two 0.4 um enable gates on wen, the three precharge gates on pch_g with their 0.8 fF of local wire, and the wide PMOS of the enable and input inverters. Short-circuit current is small, because every gate is a small inverter with sharp inputs. Taken as the smaller of each gate's pull-up and pull-down current, it comes to 1.4 to 1.5 fC of a write pulse before the cut and 1.1 to 1.3 fC after. The data latch pays 3.6 fC in the window where d falls and about 2 fC where it rises, and only when d changes. The sense amplifier adds 0.5 fC at most, and the cells nothing.

The cut keeps the logic and changes devices only:

- The two write paths share one enable device at the foot (0.4/0.13 um), with the data devices on the bit lines. Only one side conducts in a write, so wen drives one gate in place of two, and each side still pulls through two 0.4 um devices in series. The data latch draws a little more after the cut, since its outputs now drive gates whose drains sit on the bit lines.
- The precharge devices go from 0.3 to 0.2 um and the equaliser from 0.2 to 0.15 um, at the same 0.18 um length. A bit line left near 0 V by a read now reaches 0.99 VDD 2.04 ns after the pre_n fall at ss, against 1.65 ns before the cut, well inside the 5 ns window.
- The pull-ups of the precharge-gate NOR and the pch_g driver go from 0.3 to 0.2 um. The break-before-make gap stays at 36 ps or more at the five corners.
- The PMOS that sit off at rest keep their length and go to 0.15 um: the enable inverter (0.35 um), the we, d and pre_n input pairs (0.25 and 0.35 um), and the clocked inverter of the data latch.

Every changed PMOS is narrower at the same length, and no device is added that sits off with VDD across it, so the column leaks no more at rest. The standby bench has not been run on the new column yet.

A write pulse with both bit lines at VDD now draws 21.2 fC at tt, against 24.9 fC, and 18.6 fC at sf, against 22.0 fC. The frame pair at tt (`signoff sim signoff/tile.toml frame --corner tt -j 1`, schematic) gives 0 frame errors, 0 read errors and 36.15 pJ, against 38.49 pJ from the same run on the column before the cut. The driver supply falls from 7.30 to 6.77 pJ, since the pin buffers see narrower input gates. The frame run took 19 min 8 s of CPU. It is still larger than the bit line's own recharge of about 20 fC. About 20 fC of every pulse is the same pre_n, pch_g and wen logic repeated in all 16 columns. One generator driving the 16 columns would leave each column its precharge devices, latch clock and enable gate, and would save about 5 pJ a frame pair. This changes the ports of col_io and the rule that each input enters through its own inverter pair, so it needs the same review as the plan.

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

The latch pull-ups are 0.15/0.25 um and the electrode PMOS M_PD0 is 0.30/0.25 um, lengthened from 0.13 um for standby leakage. Results on the schematic at tt, in mV. Nominal figures come from ``signoff sim signoff/tile.toml margins --corner tt --samples 0 --at vdd=1.08,1.0,1.2 --at temp=0,25,85``, and the worst of 100 samples from ``signoff sim signoff/tile.toml margins --corner tt --at vdd=1.08 --at temp=0,85`` and the same command with ``--at vdd=1.0``, which run the rows' 100 fixed-seed samples.

======  ===========  =====================  ===================  =================  ===============
Supply  Temperature  Write margin, nominal  Write margin, worst  Read SNM, nominal  Read SNM, worst
======  ===========  =====================  ===================  =================  ===============
1.08 V  0 C          402.6                  326.6                203.9              160.9
1.08 V  25 C         414.6                                       196.5
1.08 V  85 C         441.6                  364.6                175.1              133.6
1.0 V   0 C          354.6                  279.6                195.5              152.1
1.0 V   25 C         365.6                                       188.6
1.0 V   85 C         392.6                  316.6                168.7              126.6
1.2 V   0 C          475.6                                       216.1
1.2 V   25 C         487.6                                       207.9
1.2 V   85 C         515.6                                       184.2
======  ===========  =====================  ===================  =================  ===============

The worst write margin is at 0 C and the worst read SNM at 85 C at both supplies, in samples 81 and 94. The 1.0 V lines are the conditions of the write_margin_1v0 stretch row. The spread is about 23 mV (one sigma) on the write margin, 13 mV on the read SNM and 17 mV on each lobe. At DC the driver gates on qb carry no current, so the nominal cell is symmetric and both sides give the same figure.

The longer pull-ups are weaker, so they give way to a write sooner and hold the high node less firmly in read. With 0.13 um pull-ups the same commands gave 265.6 mV worst write margin at 1.08 V (226.6 mV at 1.0 V) and 152.0 mV worst read SNM, so the write margin gains 61 mV and the read SNM loses 18 mV. The read SNM stays 54 mV above its limit, and its nominal figure at 1.08 V and 85 C stays above the 160 mV that the Budgets section of the PulsePixelTile architecture asks for.

Each sample takes about 2.0 s of CPU at 1.08 V and 1.8 s at 1.0 V (402 s and 352 s of user time for the 200 runs of each command, with two jobs), so the 400 sampled runs at the two supplies cost about 13 minutes of CPU.

Metastable start of the write sweeps
------------------------------------
With a .nodeset on q and qb alone, the first point of a write sweep fell back to gmin stepping in 79 of 100 samples at 1.08 V, 0 C. In 4 of them it settled at the metastable point (q - qb of 9 mV), and the latch check rejected the run. The bench now also sets the bit lines, word line, holdb, vh and the electrode. Since then 1 of 400 sample runs needed gmin stepping, and its first point passed the check.

Read disturb and the latch check
--------------------------------
In the read condition the low node of the cell rests at about 0.15 V at 1.08 V, so q - qb is about 0.93 V, under the 0.97 V that the 0.9 VDD check asks for. The write sweeps therefore begin with the word line low and raise it within the sweep.

Starting state of the hold benches
----------------------------------
The hold bench starts with uic from .ic on every latch. Under uic VCOM stepped from 0 V to vito through the 50 ohm source at t = 0 and kicked every electrode to about 1.5 V at ss, and the latches dipped to 0.93 V before the chain settled. VCOM and its source node now start at vito by .ic. The bench prints no figure unless every row-15 electrode stays below 0.1 VDD from 1.5 to 1.95 ns, just before the Hold source moves at 2 ns, and VCOM is within 10 mV of its source at 1.95 ns. The raised-electrode test bug (tests/faults/raised_electrode.patch) forces 200 uA into e15_3 until 1.9 ns, and the bench then flags the electrodes of that quad and prints no figure.

With VCOM at its level, a latch left without an initial condition resolves to a one on its own. At tt it did so from the plain uic start, from an operating point without uic, and from q and qb both at VDD/2. The VCOM step was what had turned the row-7 latch of the unset-latch test bug to zero, so that test bug now sets the latch to zero in the fixtures, and the hold bench still prints no figure with it.

The figure moves by less than 0.1 %. last_row_t90_ns is 3.728 ns at tt and 6.366 ns at ss, against 3.727 and 6.365 ns with the VCOM step (`signoff sim signoff/tile.toml hold --corner tt -j 1` and `--corner ss`, schematic). Each run takes about 45 s.

The hold_standby bench compared the last Hold line against 0.9 times the supply at its first time point, which is 0 V under uic, and a failed measure of the Hold-high level passed its check. It now reads the supply at 19 ns, checks all 16 Hold lines within 0.1 VDD of their rail at the end of both states, starts every level at the wrong rail, and starts VCOM at vito. At tt it gives 0.028 uA with Hold low and 0.0087 uA with Hold high (`signoff sim signoff/tile.toml hold_standby --corner tt -j 1`, schematic).

Hold check blind to wrong data
------------------------------
The hold bench accepted every latch whose q and qb were more than 0.9 VDD apart. A latch in row 7 left without an initial condition resolved to zero before the check at 1.95 ns and passed it, and the bench printed 3.603 ns. The check now asks for q - qb above 0.9 VDD, so every latch must hold the ones that the bench set. The unset-latch test bug (tests/faults/unset_latch.patch) makes both the margins and the hold bench print no figure, for their latch checks alone.

Wide pull-up test bug
---------------------
The wide_pull_up test bug (tests/faults/wide_pull_up.patch) is a [[fault]] of signoff/tile.toml that must fail the write_margin row. It draws the pull-up on q 1.5 um wide in place of 0.15 um, a misplaced decimal point, and leaves the rest of the cell as it is. The faults check applies it to a copy and reruns the row's 200 sample runs at tt. The figures below come from copies of the project with the same edit, through the margins commands of the Cell margins section, on the schematic, in mV.

=====================================  =====================  ===================  ===============
Pull-up on q                           Write margin, nominal  Write margin, worst  Read SNM, worst
=====================================  =====================  ===================  ===============
0.15/0.25 um (the cell)                402.6                  326.6                133.6
1.5/0.25 um (wide_pull_up)             140.6                  59.6                 133.5
=====================================  =====================  ===================  ===============

Nominal figures are at 1.08 V and 0 C, and the worst over 100 samples at 1.08 V, 0 and 85 C. With the bug, 42 of the 200 sample runs fall under the limit, the worst being sample 81 at 0 C, and the write of 0 to qb keeps its 402.6 mV nominal. In ``signoff run signoff/tile.toml --only faults`` the faulted row failed at 59.6 mV after 207 s with two jobs, and its 200 ngspice runs took 407 s in all, about 2.0 s each. Note that with ``--only faults`` signoff also runs every row of the specification on a clean copy, the frame included, to show which items pass without the fault.

A pull-up drawn at the pull-down's width, or an access device drawn long, leaves the write margin far above the limit, so the fault uses the wider slip. Each of these was run nominal on its own copy (``signoff sim signoff/tile.toml margins --corner tt --samples 0 --at vdd=1.08,1.0 --at temp=0,85``, schematic), and the table gives the figure at 1.08 V and 0 C:

=================================================  =====================
Slip, on both halves of the latch                  Write margin, nominal
=================================================  =====================
Pull-ups at 0.30/0.25 um (the pull-down's width)   361.6
Pull-ups at 0.30/0.13 um (the pull-down's size)    320.6
Pull-ups at 0.60/0.13 um                           221.6
Pull-ups at 1.5/0.25 um                            140.6
Access devices at 0.15/0.25 um                     427.6
=================================================  =====================

Pull-ups of 1.5/0.13 um leave the cell unwritable at 1.08 V, and the bench then prints no write margin.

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

doc/pixel_quad.png shows one quad up to Metal3 and doc/pixel_array.png the whole array, both rendered from the GDS by layout/render_layout.py (``klayout -zz -r layout/render_layout.py`` after ``make layout``).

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

The electrode plate over the row and column lines triples the electrode's wiring load, and holdb carries twice its estimate. signoff/tile.toml now gives pixel_array its layout with ``parasitics = "c"``, so every tile bench runs the extracted array under the schematic periphery. The section Extracted array in the tile compares the figures.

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

signoff holds a row of a kind analog configuration to extracted blocks only, and fails a row whose bench uses a listed cell with no layout. signoff/array.toml therefore lists pixel_array alone, and the bench includes col_io, sense_amp and hold_stage as its own schematic fixtures, as it does the kit's pin buffers.

The layout test bug (tests/faults/blb_via_unmirrored.patch) places the bit-line riser's via at its unmirrored position in both latch halves. The kit's DRC deck finds nothing in the patched GDS, and LVS reports blb0 to blb15 each without the 16 access devices of its column.

Extracted array in the tile
---------------------------
signoff/tile.toml simulates the drawn array extracted with capacitance only, under the schematic periphery. Each pair below was run on the same design and bench settings, once with the schematic array carrying the estimated wire loads and once with the extracted array, through `signoff sim signoff/tile.toml BENCH --corner CORNER`.

===================================  =========================  ================  ===========
Figure                               Schematic, wire estimates  Extracted array   Change
===================================  =========================  ================  ===========
frame_energy at tt (reltol 1e-3)      40.09 pJ                  44.92 pJ          +12 %
frame errors at tt                    0                         0
hold_delay at tt                      3.73 ns                   3.93 ns           +5 %
hold_delay at ss                      6.37 ns                   6.66 ns           +5 %
hold_peak_ratio at tt                 22.3 %                    25.7 %            +3.4 points
standby_current at ff                 0.778 uA                  0.774 uA          -0.5 %
===================================  =========================  ================  ===========

The frame and standby pairs were run before the column charge cut, and the hold pair after it. The electrode and holdb wiring, three and two times the estimates, account for the slower Hold edge and the larger peak ratio. The energy rises by the extra bit-line, word-line and electrode wiring. The whole `signoff run signoff/tile.toml` on the final design, extracted array and reltol = 5e-4 in the frame, gives the figures of the README.

Probes into the drawn array
---------------------------
The extracted array is one flat subcircuit, so the node xr0q0.xc0.q of the schematic becomes xr0q0_xc0_q. signoff renames written-out probes only below a top-level instance of the drawn cell, and in the tile benches the array sits at xtile.xcore.xarray. A first hold run on the extracted array stopped at its first .ic line for that reason. The bench generator (benches/tile_program.py) and the control loops of the hold, peak and decoder benches therefore name the flat nodes themselves (for example xtile.xcore.xarray.xr0q0_xc0_q). These benches now need the extracted array, and a run on the schematic array stops at the first probe.

Crossings
---------
Slow and cold, fast and hot at low supply, and fast and cold are run outside CI. `make crossings` runs the hold, col_io, standby and margins benches once at each case, without mismatch samples, as `signoff sim signoff/tile.toml BENCH --corner PROCESS --at vdd=SUPPLY --at temp=TEMP --samples 0 -j 1`. The figures below come from one run of that target (11 min 45 s of CPU) after the array was drawn. The hold and standby benches run the extracted array with the schematic periphery. The col_io and margins benches run schematic blocks alone (col_io with a column of schematic cells, margins on one pixel9t).

=====================================  ======================  ==============  ===============  ==============
Figure                                 Row limit               ss, 1.08 V,     ff, 1.08 V,      ff, 1.32 V,
                                                               0 C             85 C             0 C
=====================================  ======================  ==============  ===============  ==============
hold: last_row_t90_ns                  at most 10              5.97            4.12             2.66
hold: stage_delay_ns                                           0.290           0.201            0.127
hold: electrode_t90_ns                                         1.26            0.86             0.59
standby: idd_ua (worst state)          at most 1 (ff only)     0.0011          0.649            0.050
margins: write_margin_mv, nominal      at least 120 (samples)  350.6           490.6            598.6
margins: read_snm_mv, nominal          at least 80 (samples)   234.0           142.2            192.1
col_io: control_we_high_fc                                     18.3            20.3             24.4
col_io: break_before_make_ps                                   93              54               32
col_io: precharge_end_low_mv                                   1082            1082             1323
col_io: precharge_time_ns                                      1.85            1.20             0.77
col_io: write and read errors                                  0, 0            0, 0             0, 0
col_io: read_split_at_sae_mv                                   1098            1101             1350
=====================================  ======================  ==============  ===============  ==============

The worst standby state is all ones with Hold high at every case. Before the array was drawn, the same target on the schematic array without wire loads gave hold figures of 5.69, 3.91 and 2.52 ns, and identical col_io and margins figures.

Every block works at the three cases, and no figure misses a row limit. The margins rows are judged on the worst of 100 mismatch samples at tt, so the nominal figures here are not the row figures. The read SNM at ff, 1.08 V, 85 C is the smallest nominal figure of all cases run so far, so that case was also run with 100 mismatch samples (`signoff sim signoff/tile.toml margins --corner ff --at vdd=1.08 --at temp=85 --samples 100 -j 1`, schematic, 3 min of CPU). The worst read SNM is 102.1 mV (mean 130.2 mV, sigma 13.1 mV) against the 80 mV of the read_snm row, and the worst write margin is 412.6 mV.


Tile model
----------
The real-number model (model/pixel_tile.sv) has the tile's digital pins and one real voltage for each electrode, index 16 x row + column. It runs in Icarus Verilog 13 with ``iverilog -g2012``. Every latch powers up unknown.

A write stores d in the row addressed at the wl_en rise when wl_en falls. A read puts that row's word on q T_SENSE_NS after sae rises, and q holds it until the next sae rise. q is unknown between a sae rise and the word, so a controller must sample q at least 4 ns after the sae rise, where the benches sample it. The model turns pin timing off the 5 ns table into unknown data:

=====================================================  ===========================================
Pins during a wl_en pulse                              Result
=====================================================  ===========================================
pre_n low, or a, d or we moving, in a write            row opened and row addressed at the end: 'x
we rising in a read                                    row opened: 'x, q: 'x
sae rise not 5 ns (within 0.25 ns) after wl_en rise    q: 'x
pre_n low, a or we moving, in a read                   q: 'x
=====================================================  ===========================================

Each pin keeps the time of its first move within a pulse, and a move in the same time step as a wl_en edge counts as outside the pulse. The result is therefore the same whichever order the simulator runs events of one time step in, for example a controller that raises sae and lowers wl_en with two nonblocking assignments. A d that moves during a read leaves the row and q alone, since the write driver is off.

Row r's holdb follows the rising hold pin after T_FIRST_NS + r x T_STAGE_NS and the falling pin after T_FIRST_FALL_NS + r x T_STAGE_FALL_NS. Every electrode then moves exponentially from where it is towards its level, with TAU_EL_NS when it rises and TAU_FALL_NS when it falls:

===========================  ============================================
Row state and bit            Electrode level
===========================  ============================================
holdb low, bit 1             VDD_V - I_LEAK_HIGH_PA x R_UP_KOHM
holdb low, bit 0             I_LEAK_LOW_PA x R_DOWN_KOHM
holdb high (blanked)         I_LEAK_LOW_PA x R_DOWN_KOHM
holdb low, bit unknown       VDD_V / 2, flagged in electrode_unknown
===========================  ============================================

A driven zero takes the blanked droop. Its own leakage, through M_PD0 alone, is not fitted, and every droop of the table below is under 21 uV even at ff. The model samples a moving electrode every 10 ps for 12 time constants and then leaves it at its level, so a 1 ms display costs no events. The parameter defaults are the tt fit of the model bench.

Model bench
-----------
The model bench (benches/model_bench.py, bench ``model``) fits the model at one corner and compares it with the transistor tile at the same corner. It lists pixel_array, hold_stage, row_decoder, col_io and sense_amp, so its decks run the extracted array (C only) with the schematic periphery. Each deck includes the corner's header, then the cell netlist, then its fixtures, and the ngspice logs stay in the run folder. The bench runs five simulations:

- Blocks (ngspice, about 30 s at tt). A kit buffer on its own driver supply raises the hold pin into two hold_stage instances, a third stage loads the second, and each link carries the chain's 0.8 fF of wire. Each stage's holdb drives a row of the extracted array holding ones, with its 5 fF loads. T_FIRST_NS is the hold pin to holdb0, T_STAGE_NS holdb0 to holdb1, both at VDD/2. TAU_EL_NS is the time from holdb1 at VDD/2 to the slowest of row 1's electrodes at 0.9 VDD, divided by ln 10. After the edge, 1 uA is drawn from each electrode of one quad, and R_UP_KOHM is the drop against the next quad. The shared Hold PMOS then carries four times the current of one electrode, as it does under leakage. After Hold falls, 1 uA is pushed into the same electrodes for R_DOWN_KOHM.
- Leakage (ngspice, about 4 s). The array alone, all ones, rows 0 to 7 with holdb low and rows 8 to 15 blanked, every electrode held at its rail by an ammeter. With the electrode exactly at its rail the driver's on device carries nothing, so the ammeter carries the off devices' leakage. The largest current of each state, averaged over 150 to 175 us and 175 to 200 us, which must agree within 5 %, gives I_LEAK_HIGH_PA and I_LEAK_LOW_PA.
- Read (ngspice, about 11 s at tt). The tile's 16 extracted sense amplifiers share one sae line, driven by a kit buffer as the tile benches drive the sae pin, and each q is loaded by a kit buffer's input as in the tile benches. A kit buffer drives each bit line of a word, high from the cycle start, and the zero side falls 3 ns ahead of sae, so sae meets the tile's full split. The output latches start opposite to the first word, and two 10 ns reads of words that flip every q make each column rise once and fall once. sense_circuit_ns is the slowest q at VDD/2 after the sae pin at VDD/2, and every q must end each cycle within 0.1 VDD of its word. T_SENSE_NS is that time rounded up to the model's 1 ps step.
- Tile (ngspice, about 45 s). The whole tile's Hold edge with all ones, as the hold bench runs it, from ip/pixel_tile.sp and the shared fixtures. Every latch must hold its one and every row-15 electrode must sit below 0.1 VDD before the edge. t_tile is the hold pin at VDD/2 to the slowest row-15 electrode at 0.9 VDD.
- Model (Icarus, about 2 s). One Hold edge with all ones gives t_model in the same way. Every read of the frame pair times the model's new word on q from its sae rise, and model_sense_ns is the earliest. The frame pair follows the frame bench's timeline: 16 writes of the checkerboard with VCOM at vito, Hold high for 1 ms, one idle cycle, reads of rows 0 and 15, VCOM ramped to VDD - vito in 100 ns and one idle cycle, then the inverse pattern in the same way with VCOM ramped back. Each pixel's mean of electrode minus VCOM over the pair is printed, and mean_vlc_mv is the largest magnitude. model_frame.csv keeps electrode (0, 0) and VCOM for a plot.

The block decks never include ip/pixel_tile.sp or ip/hold_chain.sp, so a fault planted in either moves t_tile and leaves the fits alone. hold_error_pct is 100 x abs(t_model - t_tile) / t_tile, and sense_lag_ps is model_sense_ns less sense_circuit_ns, which the row model_read_delay (our own) holds at 0 ps or more at every corner. The bench exits non-zero, and prints no figure, when a simulation fails, a log line carries an error, a measure is missing, a holdb edge comes ahead of the hold pin or a latch is wrong. Rows that switch in the wrong order still give a figure, with a negative tile stage delay, because that is the tile's own behaviour and the row must judge it.

Early leakage read
------------------
The first leakage deck averaged the ammeter currents over 6 to 10 ns and read 8.1 nA into every blanked electrode at tt, a hundred times the standby bench's figure for the whole pixel. A blanked quad holding ones has its vh node between two off PMOS (the shared Hold PMOS and M_PD0, whose gate and source are both near 0 V). Under uic vh starts at 0 V and charges through leakage alone, and the current that charges it flows through the ammeter. At 36 to 40 ns it was still 1.5 nA, and at 10 to 15 us 8.2 pA against 7.2 pA at 15 to 20 us. The deck now runs 200 us with a 5 us step cap and reads two late windows, which agree to six digits (6.22 pA at tt), in 4 s of CPU.

Frame integral across a display
-------------------------------
The first frame run on the model gave -12.06 mV for every pixel, against about -0.30 mV expected from the blanked intervals. The bench integrated each electrode by trapezoids between the model's samples. At the end of a display the first new sample comes 10 ps after the edge, already on its way down, and the trapezoid from the last sample before the display spread that drop over the whole millisecond. The model holds every sample until the next one, so the bench now counts each sample over its own duration, and VCOM, which moves in straight steps, keeps its trapezoids.

Model read ahead of the sense amplifiers
----------------------------------------
The model put a read's word on q a fixed 1 ns after the sae rise, a figure that was never compared with the transistors. After sae the read passes four stages (the sae input buffer, the clocked latch, the NAND output latch and the output inverter). On the extracted sense amplifiers, with the benches' kit buffer on sae and on each q, that takes 1.33 ns at tt and 2.17 ns at ss, so a controller that sampled q between 1 ns and that time passed on the model and would read stale data on the chip. Every tile bench samples q 4 ns after the sae rise and the model bench read at the end of the cycle, so no bench timed q.

The read deck of the model bench and the row model_read_delay came first. On the model as it was, a first version of the deck with three 20 ns reads gave sense_lag_ps of -329.3 at tt and -1168.7 at ss (``signoff sim signoff/tile.toml model --corner tt`` and ``--corner ss``, 222 s and 234 s of CPU), so the row failed at both. The deck was then cut to two 10 ns reads, 11 s against 24 s of ngspice time at tt, which read 1.3354 ns where the longer deck read 1.3293 ns. The model now takes T_SENSE_NS from the deck at each corner, rounded up to its 1 ps step, and the row holds at every corner (datasheet, section Real-number model). No circuit was changed.

Model figures
-------------
The figures below come from ``signoff sim signoff/tile.toml model --corner CORNER -j 1``, one run at each corner, with other runs sharing the machine. The fits come from the extracted array (C only) with schematic hold_stage instances and the kit buffer, t_tile from the extracted array with the schematic periphery, and t_model and the mean LC voltage from the model in Icarus with that corner's fit.

======  ==========  ==========  =========  =========  ===========  ==============  =============
Corner  T_FIRST_NS  T_STAGE_NS  TAU_EL_NS  R_UP_KOHM  R_DOWN_KOHM  I_LEAK_HIGH_PA  I_LEAK_LOW_PA
======  ==========  ==========  =========  =========  ===========  ==============  =============
tt      0.237       0.187       0.365      23.2       2.89         10.6            6.2
ss      0.367       0.329       0.569      33.4       4.30         7.5             10.2
ff      0.184       0.147       0.273      19.0       3.01         1078            615
sf      0.306       0.219       0.397      23.5       3.48         4.7             5.5
fs      0.282       0.224       0.477      27.8       3.14         6.7             0.75
======  ==========  ==========  =========  =========  ===========  ==============  =============

======  =============  ================  ===========  ===========  ==============  ===========  =====
Corner  Tile first     Tile stage        t_tile (ns)  t_model      hold_error_pct  mean_vlc_mv  CPU
        row (ns)       (ns)                           (ns)                                      (s)
======  =============  ================  ===========  ===========  ==============  ===========  =====
tt      0.237          0.189             3.926        3.887        0.98            0.300        98
ss      0.367          0.331             6.663        6.619        0.66            0.270        111
ff      0.185          0.149             3.062        3.026        1.19            0.339        111
sf      0.306          0.223             4.577        4.507        1.53            0.270        100
fs      0.282          0.227             4.794        4.743        1.06            0.270        100
======  =============  ================  ===========  ===========  ==============  ===========  =====

The tile's stage delay is 1 % to 2 % longer than the pair's, and the model is early by that much at every corner. Its row-15 electrode follows its holdb like the pair's row-1 electrode. The CPU column is the bench's own simulations (ngspice and Icarus), of which the tile deck takes about half. The bench's ``minutes`` was then 4, twice the slowest run.

Every pixel has the same mean LC voltage in the model, because the checkerboard and its inverse give each pixel one display high and one display low, and each row's Hold delay cancels between its rise and its fall. The mean is set by the blanked intervals, 380 ns a sub-frame at -vito and then at vito - VDD, and by the two VCOM ramps. The droop shifts it by under 0.02 mV even at ff.

March C- self-test logic
------------------------
The controller (rtl/march_c_bist.sv) runs at 200 MHz and counts four clocks a memory cycle, so every tile pin is a flip-flop output that changes on the 5 ns grid of the cycle table. A two-flop synchroniser and an edge detector on bist_start start the test. One idle cycle with the pins at rest follows the start, and then the controller runs the six March C- elements on each data background in turn (section "Five data backgrounds" below; the first version ran the solid background and the checkerboard only). The test multiplexer (rtl/test_mux.sv) passes the controller's pins and holds hold low while bist_active is high, and passes the functional pins otherwise. The select changes only at cycle boundaries, when the controller's pins are at rest.

==============  ==========================================================================
Clock in cycle  Register update at the rising edge
==============  ==========================================================================
0               a, d, we loaded, pre_n falls, q of the previous read compared
1               pre_n rises
2               wl_en rises
3               wl_en falls, sae rises on a read
==============  ==========================================================================

q is compared at the edge that ends the cycle, 5 ns after the sae rise, against d, which carries the expected word during a read. An unknown q sets bist_fail, because the comparison takes its else branch. With two backgrounds a full run at ROWS = 16 was 320 operations and 1,288 clocks from the start pin edge to bist_done. The checkerboard is 0x5555 on even rows and 0xAAAA on odd rows. The tile model puts bit c on column c, so this background is the inverse of D = (row + column) mod 2. March C- writes and reads both polarities, so the detection is the same.

The bench (benches/bist/bist_tb.sv) builds its own list of March C- operations from the element strings and checks every word-line pulse against it (kind, address, written word, order), the cycle table of every pin edge, and hold. Faults are injected by benches/bist/faulty_tile.sv between the pins and the model. Stuck-at and transition faults change d on the way in, so the model stores the faulty bit. Coupling faults replace the victim bit on its reads, and decoder faults remap a. Pin skew cases delay sae, wl_en or pre_n, and the model must read unknown words there. The short run at ROWS = 4 leaves out the faults outside rows 0 to 3, including the address bit 2 and 3 faults, which no test of those rows can see.

Reset test blind behind the multiplexer
---------------------------------------
The first reset test watched only the top's ports. In a patched copy whose address register lost its reset, it still counted 0 unknown outputs, because the multiplexer selects the functional pins until a test starts. The test now also watches the controller's own pins and runs the first 100 clocks of a test started after each reset. The same patched copy then gave 204 unknown outputs.

Start pin held through reset
----------------------------
With the synchroniser reset to 0, a tester that holds bist_start high through reset would start a test at the release, since the edge detector sees a rising edge. The three synchroniser flip-flops now reset to 1, so only a rise after reset starts a test. The reset test holds bist_start high through its second reset and checks that no test starts.

Same-step order of wl_en and sae
--------------------------------
The wl_en fall and the sae rise of a read share one clock edge. In a copy with the two assignments swapped, the first version of the model read 'x on all 40 reads of the 4-row run, and bist_fail rose on a fault-free tile. That model decided a read at the sae rise from a flag that it set at the wl_en fall, so the result depended on which event Icarus ran first within the time step. The present model keeps the time of each pin move and reads the same word in either order, and the swapped copy then passed. The bench itself had compared the sae rise with the last wl_en fall, and it now compares it with the wl_en rise (5 ns), so its own check does not depend on that order either.

Address order of the down elements
----------------------------------
A first planted slip forced the descending flag low and also broke the end-of-element test, so it changed more than the order. The order of every element now comes from one function (runs_down in rtl/march_c_bist.sv). A copy whose runs_down returns true for element 4 alone runs element 3 upwards. Note that bist_fail still caught all 25 injected faults in that copy. The bench failed it only through its own reference, with 1,920 failed checks.

Self-test run figures
---------------------
Each figure below comes from `signoff sim signoff/tile.toml BENCH --out build/BENCH_sim` on the final RTL. The bist figures come from the real-number model in Icarus, the reset figure from the RTL in Icarus, and the flow figures from the routed layout of the logic, extracted by the flow (OpenRCX) and timed at its own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with 5 % derates.

=================================  ====================  ==========  ==============
Figure                             Result                Row limit   CPU
=================================  ====================  ==========  ==============
bist.failures                      0                     at most 0   11 s
faults caught, 16 rows             25 of 25                          (same run)
faults caught, 4 rows              10 of 10                          (same run)
bist_reset.unknown_outputs         0                     at most 0   1 s
bist_flow.route_violations         0                     at most 0   99 s
bist_flow.setup_slack_ns           1.677                 at least 0  (same run)
bist_flow.hold_slack_ns            0.085                 at least 0  (same run)
=================================  ====================  ==========  ==============

The flow took 83 s of wall time and 99 s of CPU on two cores. Its worst setup figure is the 2 ns bound on the bist_start wire into the synchroniser at the slow corner, and its worst hold check is a register's own feedback loop (we) at the fast corner. An earlier run of the same logic, before an unused wire was removed from the controller, placed it differently and gave 1.518 ns and 0.086 ns. The bist bench took 60 s of CPU before the wrapper set the model's electrode sample step to 0.1 ns, which serves because hold stays low during the test.

March element on the transistor tile
------------------------------------
The march_cosim bench (benches/march_cosim.sp) runs the self-test logic in Icarus inside ngspice through d_cosim, with ROWS = 4 set by the tester in benches/cosim/march_tester.sv, against the whole tile with the extracted array and the schematic periphery. A 200 MHz clock, the reset and bist_start come from sources through adc_bridge elements. The logic's pins go through dac_bridge elements with 0.1 ns edges into the same kit buffers on the driver supply that the frame bench uses, and q comes back after the tile's output buffers. Every latch starts at one. The run covers the start, the synchroniser, one idle cycle, ⇕(w0) and ⇑(r0,w1) over rows 0 to 3, twelve memory cycles in all, and stops before the next element. ``make cosim`` compiles the logic and the tester into build/cosim.

The bench counts, as errors, every read whose sae rise at the tile pin is not 5 ns (within 0.3 ns) after its wl_en rise, every q bit that is not 0 at 4 ns after a read's sae rise, every latch of rows 0 to 3 that is not 0 after the first element or not 1 after the second, every latch of rows 4 to 15 that loses its one, and bist_fail if it is not low at the end. A failed measure keeps a failing sentinel and counts as an error. The row march_on_transistors is our own and holds the errors at 0 at tt and ss.

=======  ======  ==============================================  ============
Corner   Errors  sae rise after wl_en rise, at the tile's pins   CPU
=======  ======  ==============================================  ============
tt       0       5.03 ns                                         6 min 24 s
ss       0       5.04 ns                                         6 min 1 s
=======  ======  ==============================================  ============

The figures come from ``signoff sim signoff/tile.toml march_cosim --corner CORNER -j 1``, one run at each corner, with one other simulation sharing the machine.

Tester clock inside the logic
-----------------------------
A first tester made its clock, reset and start with Verilog delays. At tt the run stopped with a time step too small (2.5e-21 s) 1 ns after a pin edge, at 103.5, 203.5 or 218.5 ns depending on the tolerances, and every check after it failed. The stops came only with the internal clock. With the clock, reset and start from ngspice sources through adc_bridge elements, d_cosim only answers input events, and the same deck runs to the end at tt and ss. In a plain Icarus run that tester had also left the logic out of reset when the reset was given as a declaration initializer, so every pin read unknown, and it now comes from a source.

Falls counted before the first cycle
------------------------------------
The first passing run counted 32 latch errors in row 3 at tt and ss. The logic's pins sit at VDD/2 (the bridges' unknown level) for the first nanosecond, so wl_en has one fall before its first rise, and the fourth and twelfth falls were one cycle early. The checks then looked at row 3 before its writes. The bench now counts the falls from the first rise.

March element run time
----------------------
The element takes about 25 s of CPU for each memory cycle, as the frame does, so its twelve cycles take about 6 minutes against the plan's 2 minutes for a bench. ngspice cuts trtol to 1 for the whole circuit when an XSPICE element is present, and ``set xtrtol=7`` in the control block keeps the default. The first runs used a stand-in tester, not kept, that wrote rows 0 to 3 in the same order but held d at ones through the reads. Each line below is one run at tt, through ``signoff sim`` or ``ngspice -b`` on a copy of its run deck:

==========================  ===========================================  ================================  =================
Tester                      Setting                                      Outcome                           CPU
==========================  ===========================================  ================================  =================
stand-in, external clock    reltol 1e-4, 0.5 ns step cap, trtol 1        not finished                      over 5 min
stand-in, external clock    reltol 1e-4, 0.5 ns step cap, xtrtol 7       not finished                      over 5 min
stand-in, external clock    reltol 5e-4, 2 ns step cap, xtrtol 7         rows written as expected          5 min 27 s
stand-in, external clock    reltol 1e-3, 2 ns step cap, xtrtol 7         rows written as expected          4 min 30 s
logic, internal clock       reltol 5e-4, 2 ns step cap, xtrtol 7         time step too small at 218.5 ns   3 min 54 s
logic, internal clock       as above, 0.2 ns bridge edges                time step too small at 203.5 ns   4 min 5 s
logic, internal clock       as above, trtol 1                            time step too small at 103.5 ns   2 min 37 s
logic, internal clock       reltol 1e-4, 2 ns step cap, xtrtol 7         ran to the end                    7 min 31 s
logic, external clock       reltol 5e-4, 2 ns step cap, xtrtol 7         0 errors (tt and ss)              6 min 24 s (tt)
==========================  ===========================================  ================================  =================

Three of the runs above shared the machine with two others. reltol 1e-3 stopped the frame at ss, so the bench keeps 5e-4. Fewer rows would shorten it, but rows 0 to 3 are the smallest set that moves both low address bits. signoff/pending lists the run time.

Whole CI run time
-----------------
``bash .ci/run`` on a clean clone of the project, with an empty HOME and CI=true, took 27 min 52 s and 135 min of user CPU on 8 cores, against the plan's aim of 1.5 CPU-hours. The project's tests took 4 min of it. Each line below is one run's own CPU time in that CI run, read from ngspice's elapsed time or the command's own figure, with eight runs sharing the machine:

=========================================  =====================================
Bench                                      CPU in CI
=========================================  =====================================
frame (extracted array)                    13 min 26 s to 13 min 47 s a corner
march_cosim (extracted array)              5 min 22 s (tt), 4 min 52 s (ss)
peak (tt)                                  1 min 57 s
standby (ff)                               2 min 10 s
model (bench's own simulations)            1 min 41 s to 1 min 54 s a corner
hold                                       57 s to 68 s a corner
bist_flow (two cores)                      90 s (84 s of wall time)
=========================================  =====================================

The frame takes 68 min of the total, and signoff/pending lists both the frame and the CI run time.

Square-pitch array
------------------
The array is redrawn on the square 4.5 um pitch of the floorplan, so that the macro's periphery can be drawn to one set of numbers (layout/primitives.py). A pixel9t cell is 4.05 x 4.5 um and the hold strip 1.8 x 4.5 um. Four cells and one strip make a 18 x 4.5 um quad, and the quads are stepped 4 x 16 without mirroring into a 72 x 72 um array. The electrode plates sit on the 4.5 um pitch with a 0.3 um gap, independent of the cell boundaries, and every plate contact lies under its own plate in all four cell positions. Device sizes are those of the schematics, unchanged.

The cell keeps the three bands of the first array and adds a fourth:

- latch NMOS at the bottom, the two pull-downs sharing one vss contact on the mirror axis,
- latch PMOS, the two pull-ups sharing one vdd contact on the same axis,
- the electrode pull-up in a band of its own above the vdd and holdb lines, in the same n-well,
- the two electrode pull-downs at the top, sharing the electrode contact.

The mirror axis lies halfway between the bl and blb tracks (2.125 um from the cell's left edge), so each bit-line contact sits under its Metal3 track and reaches it through a straight via stack. The shared contacts take 0.51 um off each band, which is what lets the latch fit the 0.39 um narrower cell. The electrode pull-up no longer fits beside the latch PMOS, because it would cross the array's right edge, so it uses the height that the square pitch adds. The cross-coupling still takes two Metal1 tracks, which pass between the shared vss and vdd contacts.

=============  ============================================================


Layer          Use
=============  ==========================================================================
Metal1         device wiring, vss rails on the row boundaries, vss strap in each strip
Metal2         wl, vdd and the quad's vh along each row
Metal3         bl, blb and the vss shields along each column, vdd and vss in each strip
Metal4         holdb along each row
Metal5         electrode plates
=============  ==========================================================================

==============================================  ======================  =====================
Figure                                          First array             Square-pitch array
==============================================  ======================  =====================
Electrode pitch                                 5.04 x 4.02 um          4.5 x 4.5 um
Pixel area                                      20.26 um2               20.25 um2
Pixel area in F2 (F = 0.13 um)                  1199 F2                 1198 F2
Fill factor (plate area over pitch squared)     87.0 %                  87.1 %
Pitch normalised to 40 nm (pitch x 40/130)      1.55 x 1.24 um          1.38 x 1.38 um
==============================================  ======================  =====================

For comparison, Table I (section III) of "1V, 1.13 um pixel pitch Liquid Crystal Driver with Charge-Balancing Scheme for SLM Applications" gives pitches normalised with the technology node of 2.5 x 2.5 um (180 nm, JDT'12), 1.6 x 1.6 um (130 nm, TCAS I'20) and 1.13 x 1.13 um for its own 40 nm cell. Section II-B of the same paper gives that cell 900 F2 and an 80 % electrode fill factor. Our 130 nm cell normalises to 1.38 um, between the other 130 nm design and the paper's, at 1198 F2 because it keeps a strip of 1.8 um per quad for the shared Hold PMOS and its taps.

Bit-line shields
~~~~~~~~~~~~~~~~
In the first array the bl of column k + 1 ran beside the blb of column k at minimum spacing. The vss shield of the floorplan now runs between them on Metal3, and is joined to the vss rail once in each cell. The third cell of a quad has no shield, because its left neighbour is the strip, whose vss and vdd straps already separate blb1 from bl2, and a shield there would sit 0.2 um from the strip's vdd strap, under the 0.21 um of M3.b.

benches/bitline_coupling.py reads the capacitors of the extracted netlist and gives the worst capacitance from a bit line to any bit line of another column, as a share of that bit line's total. Figures from `signoff extract signoff/array.toml pixel_array` (Magic, capacitance only):

=====================  ================================  ================================
Figure                 First array                       Square-pitch array
=====================  ================================  ================================
Worst pair             bl12 to blb11                     bl12 to blb11
Coupling of the pair   10.36 fF                          0.92 fF
bl12 in all            17.99 fF                          22.18 fF
bitline_coupling_pct   57.6 %                            4.15 %
Bit lines in all       9.2 to 20.1 fF                    10.9 to 22.5 fF
wl, holdb, electrode   19.4, 24.1, 4.5 fF (row 3)        19.4, 23.6, 4.2 fF (row 3)
=====================  ================================  ================================

The coupling now goes to the shields, and the bit lines are 12 % longer, so each bit line carries about 4 fF more than before. The row bitline_coupling of signoff/array.toml holds the share at 10 %.

Read of ones at 1.0 V
~~~~~~~~~~~~~~~~~~~~~
The array bench now writes ones to row 0 and zeros to row 15, reads both, writes the opposite words and reads both again, before row 15's Hold edge. Both rows start from .ic opposite to their first words, so every latch flips twice. The bench prints read_errors once its starting state is proven, and row15_t90_ns only when every latch and every read is right. The row array_read_1v0 runs it at ss, 1.0 V, 0 C.

The first array fails this row: `signoff sim signoff/array.toml array --corner ss --at vdd=1.0 --at temp=0` on the first array's GDS with the new bench gave 22 read errors and no latch error (extracted array, 2 min 13 s of CPU). A blb that discharges in a read of ones drags the neighbouring column's floating bl towards half VDD, and the sense amplifier's input pair then sits near its threshold. This is the case the row holds.

Results on the square-pitch array, each from `signoff sim signoff/array.toml array --corner CORNER` (extracted array, schematic periphery), which also runs the 1.0 V, 0 C case at that corner:

======  ====================  ============  ===================================  ============
Corner  Case                  row15_t90_ns  Read errors                          ngspice CPU
======  ====================  ============  ===================================  ============
tt      1.2 V, 25 C           0.890         0                                    126 s
tt      1.0 V, 0 C            1.289         0                                    115 s
ss      1.08 V, 85 C          1.416         0                                    112 s
ss      1.0 V, 0 C            1.671         0 (array_read_1v0)                   111 s
ff      1.32 V, 85 C          0.666         0                                    130 s
ff      1.0 V, 0 C            1.008         0                                    110 s
======  ====================  ============  ===================================  ============

The bench runs twice as many cycles as before, and at reltol 3e-4 and a 0.5 ns maximum step it stays near two minutes a corner. row15_t90_ns is 6 % shorter at tt than on the first array (0.950 ns), with slightly less wiring on the electrode and on holdb.

Square-pitch array in the tile
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each figure below comes from `signoff sim signoff/tile.toml BENCH --corner CORNER` on the extracted square-pitch array under the schematic periphery, against the first array's figures in the README (hold_delay at tt from the section Extracted array in the tile). CPU is ngspice's own time, or the command's user time where marked.

=====================  ======  ============  ==================  ====================
Figure                 Corner  First array   Square-pitch array  CPU
=====================  ======  ============  ==================  ====================
frame_energy           tt      41.77 pJ      48.28 pJ            11 min 28 s
frame errors, all      tt      0             0                   (same run)
hold_delay             tt      3.93 ns       3.885 ns            50 s (command)
hold_delay             ss      6.66 ns       6.598 ns            41 s
hold_peak_ratio        tt      25.8 %        25.0 %              90 s
standby_current        ff      0.749 uA      0.749 uA            114 s
=====================  ======  ============  ==================  ====================

Hold, peak and standby are within 3 % of the first array. The frame energy rises by 6.5 pJ (16 %), still under its 60 pJ limit. The shields add about 4 fF to every bit line, and the frame precharges one line of each of the 16 columns again in every cycle, so about 6 fJ a line and cycle at 1.2 V accounts for most of the rise over the frame's cycles.

Failures met while drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~
- LVS matched, but signoff reported a pull-down of row 0 that reached vss only through the substrate. The strip joined its vss strap to the rail of the row's top edge only, because a via pad on the bottom rail would either leave the array or come within 0.21 um of wl on Metal2. Row 0's bottom rail was therefore joined to vss through the substrate alone. A Metal1 strap under the strip's vss track now joins the rails of both row edges.
- The first DRC run found Metal1 pads under the minimum area (M1.d) on the bit-line and word-line contacts and the Hold gate, a 20 nm notch between the storage-node strap and the pull-down's contact, a 0.115 um neck where vh leaves the electrode pull-up, a Metal2 line end without its endcap over the vh via, and an n-well tap under the minimum active area (Act.d). Each pad was enlarged or moved.
- The floorplan puts the third cell's shield 0.2 um from the strip's vdd track on Metal3, under M3.b. That shield is left out, since the strip's straps already separate the two columns there, and any leaf that draws both tracks meets the same rule.
- The layout test bug (tests/faults/blb_via_unmirrored.patch) was redrawn for the new script. It places the via of the bit-line contact at its unmirrored position in both latch halves. The kit's DRC deck passes the patched GDS, and LVS reports blb0 to blb15 each without the 16 access devices of its column.
=======
Row periphery leaves
--------------------
layout/hold_stage.py and layout/row_decoder.py draw the two leaves that meet the array's rows, from the kit's sg13_lv PCells and the floorplan numbers of layout/primitives.py (4.5 um pitch). Both use the same row: NMOS on a band above the vss rail (from 0.45 um), PMOS on a band whose tops align at 2.68 um in an n-well from about 1.4 to 3.0 um, and vdd on Metal2 at VDD_Y. Each gate's NMOS and PMOS share poly columns, the drains are joined by Metal1 between the bands, and the gate contacts sit above the PMOS band, where no drain wire runs.

=============  ================  ===========================================================
Leaf           Size              Placement
=============  ================  ===========================================================
hold_stage     6.20 x 4.50 um    left edge on x = 72, one a row, not mirrored
row_decoder    10.72 x 72.00 um  right edge on x = 0, rows 0 to 15 from the bottom
=============  ================  ===========================================================

The vss rails (Metal1, 0.3 um, centred on every row boundary) stick out 0.15 um above and below both leaves, as the array's do. Coordinates below are in each leaf's own um, with the origin at its lower left corner.

=========  =============  =====================================================================
Leaf       Port           Shape at the edge
=========  =============  =====================================================================
hold       hin            Metal3, 0.2 um wide, centre x = 4.30, from the bottom edge to y = 1.245
hold       hout           Metal3, 0.2 um wide, centre x = 4.30, from y = 1.655 to the top edge
hold       holdb          Metal4, 0.35 um wide, centre y = 2.60, from the left edge to x = 1.345
hold       vdd            Metal2, 0.25 um wide, centre y = 2.60, from the left edge to x = 5.705
hold       vss            Metal1 rails at y = 0 and 4.5, the full width, and a Metal3 strap
                          0.2 um wide at x = 3.02 across the top and bottom edges
decoder    a0 .. a3       Metal2, 0.2 um wide, from the left edge, centre y = 3.15, 7.65,
                          30.15 and 34.65
decoder    wl_en          Metal2, 0.2 um wide, from the left edge, centre y = 39.15
decoder    wl0 .. wl15    Metal2, 0.2 um wide, centre y = 4.5 r + 0.45, from x = 9.355 to
                          the right edge
decoder    vdd            Metal2, 0.25 um wide, centre y = 4.5 r + 2.60, the full width
decoder    vss            Metal1 rails at y = 4.5 k, k = 0 to 16, the full width, and a Metal3
                          strap 0.2 um wide at x = 2.00 across the top and bottom edges
=========  =============  =====================================================================

Labels sit on these shapes, hin at (4.30, 0.30) and hout at (4.30, 4.20) in the stage, the pins of the decoder at x = 0.1 and its wl, vdd and vss at x = 10.62. Within 0.7 um of the edge shared with the array each leaf has only the row tracks. The n-well is the closest other layer, 0.70 um from that edge in the decoder and 0.71 um in the stage.

The hold stage puts its four gates side by side (row driver, predriver, input and delay inverter from the left). Its only substrate tap sits under the top rail, which a single stage does not tie to its bottom rail, so a Metal3 strap joins the two rails inside the stage and the stacked strap runs the height of the chain. The decoder has its predecoders in a column on the left, one row slot each (input pairs for a0 and a1, the four NOR2 on a1 a0, input pairs for a2, a3 and wl_en, then the four NAND3 with their inverters, and three empty slots). Their inputs and outputs run on Metal3 lanes over the slots that use them. The vss and vdd straps (Metal3 at x = 2.00 and 2.50) run over the predecoder gates, and the eight predecode lines on Metal3 tracks from x = 6.45 to 9.32, partly over the row gates. The NAND2 and word-line driver of each row take their inputs from the tracks on Metal2 stubs. Every row has its own n-well tap and substrate tap under the tracks.

We checked the stacking with the kit's KLayout deck in scratch layouts: 16 stacked stages, two decoders bank over bank, and the decoder and 16 stages around stand-in contract tracks at both array edges, all with 0 errors.

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~
The drawn blocks lost their estimated wire loads (the 12.8 fF on each predecode line and the 0.8 fF on each chain link). The extracted wiring, ground and coupling capacitors summed, is 19 to 27 fF on each low predecode line, which runs the whole height, 6 to 16 fF on the high ones, 8 to 15 fF on the input lanes, 0.55 fF of the decoder's own wiring on each word line, and 0.9 fF on hout and 1.7 fF on mid of a stage.

Figures below come from ``signoff sim signoff/periphery.toml BENCH --corner CORNER -j 2`` (extracted leaf and extracted array) and from the same benches through a scratch configuration that keeps the leaf schematic, without wire loads, under the extracted array.

===========================================  =========  =========  =========  ===============
Figure                                       tt         ss         ff         Schematic, tt
===========================================  =========  =========  =========  ===============
hold_stage: stage_delay_ns (row max 0.35)    0.195      0.335      0.148      0.102
hold_stage: stage_fall_ns                    0.181      0.325      0.133
hold_stage: holdb_fall_ns                    0.290      0.471      0.214      0.248
hold_stage: electrode_t90_ns                 0.847      1.315      0.630      0.840
decoder: wl_delay_ns (row max 1.5)           0.860      1.367      0.635      0.477
decoder: wl_fall_ns                          0.881      1.466      0.625
decoder: other_wl_high (row max 0)           0          0          0          0
===========================================  =========  =========  =========  ===============

The schematic decoder gives 0.740 ns at ss. The drawn predecode lines nearly double the word-line delay, and the ss figure keeps 9 % of margin. The first decoder, 13.82 um wide with the straps and tracks in a column of their own, gave 0.883 ns at tt and 1.407 ns at ss. The tile's model fit had a stage delay of 0.187 ns at tt on the schematic with its 0.8 fF link estimate, and the drawn stage gives 0.195 ns, 0.23 times the electrode's 0.9 VDD time of 0.847 ns, above the 0.11 that the Hold peak ratio needs (PulsePixelTile architecture, section Budgets). With the drawn stage extracted in a scratch copy of the tile configuration, the peak bench gives a hold_peak_ratio of 25.3 % at tt and the hold bench a hold_delay of 6.71 ns at ss (stage delay 0.334 ns), against 25.7 % and 6.66 ns with the schematic stage and its estimates. The same bench with the schematic stage, now without its link estimate, gives 45.9 %, so the tile must simulate the drawn stage.

Hold stage too slow at ss
~~~~~~~~~~~~~~~~~~~~~~~~~
With the first sizes (input NMOS 0.15/0.13 um, delay PMOS 0.15/0.4 um) the drawn stage gave 0.264 ns at tt and 0.462 ns at ss, against 0.130 ns for the schematic at tt. The junctions of the 0.15 um devices' contact pads and 1.7 fF of wiring on mid slow both halves of the path (0.09 ns from hin to mid and 0.17 ns from mid to hout at tt). The input NMOS is now 0.3/0.13 um, which speeds the fall of mid, and the delay PMOS 0.15/0.25 um. Both sit off at rest, and the PMOS leaks about 0.2 nA more at ff for each stage, 3 nA for the chain. The stage then gives 0.335 ns at ss.

Layout failures
~~~~~~~~~~~~~~~
- The decoder's first extraction shorted every predecode line and every lane into three nets. The kit's PMOS PCell holds its gate poly twice, so the list of PMOS gates had each gate twice and the NOR2, NAND2 and NAND3 poly columns joined the NMOS gates to the wrong PMOS gates. The scripts now take each PCell's poly shapes once.
- The first stage failed LVS with the NMOS bodies untied, because its substrate tap was on the top rail, which only the next stage ties to the bottom rail. The Metal3 strap above fixes it.
- The kit's deck asked for minimum areas that the PCells do not meet on their own: 0.122 um2 of active for a tap, 0.09 um2 of Metal1 for the node inside a stack (the middle contact column of a 0.3 um device), and 0.144 um2 of Metal2 on a lone via pad. The taps are 0.4 x 0.34 um, stack nodes get a longer or wider Metal1 column, and lone vias land on 0.4 um pads or on stubs of at least 0.72 um.
- With the predecode tracks 0.41 um from the last lane, a lane stub and a track stub of the same row ended 0.12 um apart (M2.b), and the extraction joined en_b and pl0. The tracks now start 0.55 um from the last lane.
- The pSD of two PMOS 0.65 um apart left a gap of 0.29 um (pSD.b, 0.31 um), so each PMOS band has one pSD box. A 0.13 um NMOS gate meeting a 0.15 um PMOS dogbone gate offset by 0.03 um left a poly jog under the minimum width (Gat.a), so each poly column between the bands spans both gates.

Bench run times
~~~~~~~~~~~~~~~
The hold_stage bench (benches/hold_stage.sp) raises Hold at 3 ns and lowers it at 8 ns through a kit buffer into a stage ahead of the one measured, so the measured stage's input has its chain slope, and a third stage loads it. The three stages drive rows 0 to 2 of the extracted array, every latch holding one, with the liquid-crystal loads. It prints no figure unless every latch holds its one and the chain, the three holdb lines and their electrodes rest at their levels from 2.4 to 2.9 ns. The decoder bench now runs six 10 ns cycles (rows 0, 5, 10, 15, 6 and 9), and other_wl_high counts the word lines other than the addressed one whose peak over a whole cycle, address change included, passes 0.1 VDD.

==========  ========================  ==========================================
Bench       ngspice time, one thread  Run
==========  ========================  ==========================================
hold_stage  12 to 13 s of analysis,   ``signoff sim signoff/periphery.toml
            18 s in all at tt         hold_stage --corner tt,ss,ff -j 2``
decoder     70 to 81 s a corner       ``signoff sim signoff/periphery.toml
                                      decoder --corner tt,ss -j 2`` and ff alone
==========  ========================  ==========================================

The bench entries keep ``minutes`` of 1 (hold_stage) and 2 (decoder).
=======
Column periphery layout
-----------------------
col_io and sense_amp are drawn one column wide (4.05 um) in layout/col_io.py and layout/sense_amp.py, each with a filler 1.8 um wide for the quad's strip (col_io_gap, sense_amp_gap), so that 16 columns and four fillers make the array's 72 um. col_io is 31.84 um tall with its bottom edge on the array's top edge, and sense_amp is 23.19 um tall with its top edge on the array's bottom edge. The leaves are DRC clean in the kit's deck and match ip/col_io.sp and ip/sense_amp.sp (`signoff run signoff/periphery.toml --only drc,lvs`, items col_io and sense_amp).

Both leaves are built the same way. The devices are kit PCells in rows of chains that share their contacted heads, NMOS and PMOS rows grouped so that each nwell band holds a well tap. Every head drops on Metal1 to a Metal2 track in the channel below its row, and every gate rises from a contact above its device to a track in the channel above. Nets that span channels climb on Metal3. The drivers sit above the stages that they drive, so the write driver, the precharge devices and the sense amplifier's input pair are next to the array, and d and q leave at the far edge. sense_amp is drawn with the array edge at the bottom and then mirrored in y. The track heights and riser columns were worked out with a scratch planning script and are entered as tables in the layout scripts, and col_io.py holds the row drawer that both use.

The sense amplifier's input pair, its tail, the cross-coupled NMOS and PMOS and the four reset devices are mirror images about the centre line x = 2.025 um. The tail devices are each drawn as two halves of 0.4 um in the order xtail, xtail2, xtail2, xtail, so both share the input pair's centroid. The risers of x1 and x2 (x = 1.205 and 2.845 um) and of outn and outp (1.615 and 2.435 um) are mirrored too. x1 and x2 carry 4.15 and 4.16 fF of wiring. The output latch is not mirrored, and outn carries 8.29 fF against 6.55 fF on outp. A scratch copy of the sense amplifier bench with smaller splits, on the nominal extracted netlist at tt, 1.08 V and 0 C, resolves both signs from 15 mV and fails one at 12.5 mV. The same sweep on the schematic fails one sign at 20 mV and passes at 30 mV.

Ports and crossing tracks
~~~~~~~~~~~~~~~~~~~~~~~~~
Heights are from each leaf's bottom edge. Every Metal2 line named here is 0.2 um wide and crosses the whole cell and its filler, and every Metal3 track is 0.2 um wide.

===========  ======  =====================================================================
Leaf         Metal   Lines and pins
===========  ======  =====================================================================
col_io       M3      bl at x = 0.55, blb at 3.70, from the bottom edge to y = 4.42
col_io       M3      vss shield at x = 0.10, from the bottom edge to the vss line at 0.85
col_io       M3      d at x = 2.71, pin at the top edge (label at y = 31.64)
col_io       M2      pre_n at y = 28.26, we at 25.66
col_io       M2      vss at y = 0.85, 9.27, 11.52, 19.03, 22.04, 29.61
col_io       M2      vdd at y = 4.01, 5.79, 13.83, 16.02, 24.29, 26.48
sense_amp    M3      bl at x = 0.55, blb at 3.70, from the top edge down to y = 20.47
sense_amp    M3      vss shield at x = 0.10, from the top edge down to the vss line at 20.00
sense_amp    M3      q at x = 1.205, pin at the bottom edge (label at y = 0.2)
sense_amp    M2      sae at y = 0.86
sense_amp    M2      vss at y = 2.79, 15.36, 20.00, vdd at 6.91, 9.98, 12.64
===========  ======  =====================================================================

Each filler carries the strip's vss and vdd Metal3 tracks (STRIP_VSS_X, STRIP_VDD_X) from edge to edge, with a via onto every vss and vdd line, so the supply lines of all 16 columns meet them. The lines of one cell are also joined inside it by a Metal3 riser each, so each leaf matches on its own.

Sizes changed for the drawn wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first extraction of col_io gave pch_g 11 fF, pre_t 10 fF and wen 9 fF of wiring against the schematic's 0.8 fF estimates, and the write at ss took 3.45 ns against the 2.5 ns limit. Probing the ss run showed wen rising 0.97 ns after wen_b and the bit line taking 1.05 ns more. The drivers of those nets were widened and the write devices made 0.8 um:

- pre_in_p 0.3/0.25 um, pre_buf_n1 and pre_buf_n2 0.3 um (pre_b and pre_t)
- en_na, en_nb, en_nc 0.3 um, wen_p 0.3/0.25 um (wen_b and wen)
- pg_pa, pg_pb, pg_drv_p, pg_drv_n, pg_drv_n2 0.3 um (pch_gb and pch_g)
- xpch_bl and xpch_blb 0.3/0.18 um, xwr_bl_d, xwr_blb_d and xwr_en 0.8/0.13 um

The off-at-rest PMOS that grew (pre_in_p, wen_p) add leakage in all 16 columns, and the standby bench has not been run with them. In sense_amp, xrst_x1 and xrst_x2 go from 0.2 to 0.3 um so that the mirrored reset and cross-coupled chain is 3.36 um long and its well stays inside the cell.

Figures
~~~~~~~
From `signoff sim signoff/periphery.toml col_io --corner CORNER -j 1` on the extracted col_io and sense_amp, with 16 schematic pixel9t cells and the kit's pin buffers. The schematic figures are from the same command with --schematic, on the new sizes. Each run took 12 to 17 s of CPU.

=====================================  =======  =======  =======
Figure                                 tt       ss       ff
=====================================  =======  =======  =======
write_low_ns, extracted                1.35     2.28     0.95
write_low_ns, schematic                0.52     0.85     0.39
precharge_ns, extracted                1.88     3.16     1.34
precharge_ns, schematic                0.82     1.34     0.60
control_we_high_fc, extracted          92.4     83.4     104.0
bitline_cap_ff, extracted              18.6     19.9     17.4
break_before_make_ps, extracted        71       166      29
col_write_errors, col_read_errors      0, 0     0, 0     0, 0
=====================================  =======  =======  =======

The limits are 2.5 ns for the write and 4 ns for the precharge. `signoff sim signoff/periphery.toml sense_amp --corner tt --samples 100 --at vdd=1.08 --at temp=0,85 -j 2` on the extracted sense_amp and col_io gives 0 errors in all 200 runs, with the split at the sae edge between 99.70 and 99.76 mV. The 200 runs took 11 min 21 s of CPU, 3.4 s a run.

Column control charge of the drawn col_io
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The drawn col_io draws 92.4 fC in a write pulse at tt and 52.1 fC in a pulse with we low, against 27.1 and 13.9 fC on the schematic with the new sizes. Its wiring totals 67.2 fF, 42.5 fF of it on the six nets that swing in every write (pre_b, pre_t, pch_gb, pch_g, wen_b, wen), because each of them runs on Metal2 and Metal3 through a 32 um tall cell. The frame pair has 32 write pulses and 4 other pulses. A scratch copy of signoff/tile.toml that also gives col_io and sense_amp their layout keys (parasitics c) runs the frame pair at tt (`signoff sim COPY frame --corner tt -j 1`, 14 min 23 s of CPU) with 0 frame and read errors and 90.09 pJ, against 41.77 pJ with the schematic periphery and the 60 pJ limit of frame_energy. Reordering the rows with the planning script gains under 5 %. Meeting frame_energy needs col_io redrawn compactly (local Metal1 wiring, about a third of the height) or one control generator for the 16 columns, as noted under Column control charge.

Failures met while drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~
- A 0.16 um gate riser between a 0.21 um contact pad and a 0.21 um via pad left a 25 nm Metal1 notch. Gate risers are now 0.21 um wide, and 0.32 um where the track is one pitch above the pad.
- Shared heads with no wire and pads with one via were under the Metal1 area rule. Such heads get a 0.30 um square and gate pads are 0.32 x 0.29 um.
- The PCells' own pSD reaches 0.3 um beyond a 0.3 um wide device and left notches between abutted copies in a 0.18 um band. The band is now 0.30 um beyond the actives.
- A riser column at x = 0.14 um put its via pad 5 nm outside the cell and left 0.16 um of Metal2 to the next copy. Riser columns now stay between 0.25 and 3.665 um, and the planner assigns them by the left-edge rule, since the first greedy order ran out of columns.
- Two heads of one net 0.2 um apart on one track gave two vias 0.045 um apart. Such heads now share one via.
- With the extracted col_io the bench's charging curve no longer reached the precharged level, so t_to failed. The curve now runs for 3 ns and the run stops at 188 ns.
- PMOS PCells near the cell edge put their own nwell up to 0.15 um outside the cell. The chains now start at x = 0.31 um or more and end by 3.74 um.

Open
~~~~
- A row of 16 copies and 4 fillers was DRC clean except Metal3 spacing at the right side of each strip: STRIP_VDD_X = 1.50 ended the strip's vdd track at 1.60 um, 0.20 um from the shield at SHIELD_X = 0.10 of the column beyond (M3.b wants 0.21 um). The floorplan now puts that track at 1.45 um (section Tile macro), and the macro is DRC clean.
- make layout built only the array. It now draws every leaf, the macro and its LEF.
Margins sweep step
------------------
The margins bench swept its bit lines and butterfly diagonals in 1 mV steps, about 9,000 DC points a sample and 1.8 s of CPU a run, and CI runs it about 600 times (the three margins rows and the wide_pull_up fault). With 4 mV steps a run takes about 0.66 s. The nominal figures at tt moved by at most 1.8 mV in write margin and 0.01 mV in read SNM (``signoff sim signoff/tile.toml margins --corner tt --samples 0 --at vdd=1.08,1.0 --at temp=0,85``, schematic, both steps), because the write level is interpolated at the crossing of q and qb. The 100-sample rows at tt, 1.08 V, 0 and 85 C gave 326.4 mV worst write margin and 133.6 mV worst read SNM (``signoff sim signoff/tile.toml margins --corner tt --at vdd=1.08 --at temp=0,85 -j 2``, 2 min 12 s of CPU for 200 runs), against 326.6 mV and 133.6 mV with 1 mV steps.

Tile macro
----------
The macro is assembled by layout/pixel_tile.py, which imports the five leaf scripts, draws every leaf into one layout and places them by abutment: the array at the centre, the row decoder on its left, one hold_stage a row on its right, 16 col_io cells above it and 16 sense_amp cells below it, each column row with a filler over every quad's strip. The leaves meet on the tracks of the floorplan in layout/primitives.py, so the script adds nothing between them. It adds only the pins: short straps from the leaves' inputs to the macro's edges, a label on each, and the labels of the 256 electrode plates. The leaves' own labels are removed in the macro, because a label of the same name in 16 copies of a column cell would name 16 nets alike in the flat layout.

The LEF abstract (build/lef/pixel_tile.lef) gives the macro's size, each pin as its metal at the edge (0.5 um deep), the electrode plates as Metal5 pins, and an obstruction over the rest of Metal1 to Metal5. The obstruction leaves a 0.3 um notch around each edge pin, so that a router can reach it, and covers every other metal shape in those notches as well.

Failures met while assembling:
- The first assembly had eight Metal3 spacing errors (M3.b), two over every strip. The floorplan put the strip's vdd track 0.2 um from the shield of the cell after the strip, and the column circuits draw that shield in every cell, where the array leaves it out. The strip's vdd track moved from 1.50 to 1.45 um from the strip's left edge, which clears both the shield and the Hold gate riser in the array's strip.
- The straps of the q pins were 0.3 um wide, wider than the sense amplifier's 0.2 um q risers, which put them 0.12 um from their neighbours (40 M3.b errors), and the address pins' LEF rectangles overhung their 0.2 um lines. Every strap and pin is now as wide as the leaves' own tracks.

Macro in the tile configuration
-------------------------------
signoff accepts the whole macro as a listed cell, and the macro's row runs on it. signoff/tile.toml lists the leaves instead, each with its layout and ``parasitics = "c"``, so every locked row runs with every block drawn and extracted, and the tile level comes from ip/pixel_tile.sp. We chose this for three reasons:
- The planted circuit fault hold_rows_reversed is a slip in the tile's own wiring that must move the model's figure. With the macro extracted the tile's netlist comes from the layout, and the slip would show only as an LVS mismatch.
- The peak bench compares the chained tile with a tile whose hold stages are all fed from the pin (benches/lib/tile_star.sp). With the leaves listed both tiles are built from the same extracted leaves.
- The benches name the array's latches in the leaf's flat names (xtile.xcore.xarray.xr0q0_xc0_q), which the whole macro would change to xtile.xcore_xarray_xr0q0_xc0_q in every bench and in the model bench.

The wiring between the leaves is short, because they abut, and the macro's own row (macro_errors in signoff/macro.toml) writes and reads rows 0 and 15 on the whole extracted macro at tt, ss and ff, with the LVS of the whole macro against ip/pixel_tile.sp.

Frame energy of the drawn tile
------------------------------
With every leaf drawn and extracted, the frame pair first missed its energy limit by two thirds, because the drawn col_io repeated the column control in every column, in a cell 4.05 um wide and 32 um tall. Its six control nets that swing in every write (pre_b, pre_t, pch_gb, pch_g, wen_b, wen) carried 42.5 fF of wiring and its data path about 21 fF. Each figure below is ``signoff sim signoff/tile.toml frame --corner tt -j 1`` on the drawn leaves, every one extracted with capacitance only, with the tile level from its schematic:

===========================================================  ==========  ==============
Column circuits                                              energy_pj   ngspice CPU
===========================================================  ==========  ==============
schematic periphery (square-pitch array extracted)           48.28
first drawn col_io, 31.84 um tall                            90.09       14 min 23 s
col_io with drivers widened for the write at ss              99.62       13 min 2 s
shared col_ctrl and a compact 11.51 um col_io                59.85       12 min 5 s
the same with col_io's latch and clock wiring redrawn        55.1        11 min 54 s
the same at reltol 4e-4, clean-clone CI run of 48f1389       55.22       17 min 30 s
===========================================================  ==========  ==============

The fix moved the control into one generator (col_ctrl) that drives pch_g, pch_gb and wen along Metal2 tracks through the 16 columns, and redrew col_io with its latch and precharge wiring local (section Shared column control). The limit is 60 pJ at tt, so the margin is about 5 pJ. The tile configuration extracts each leaf alone, so the control tracks' share in the four col_io_gap fillers (about 2 fF on each of pch_g, pch_gb and wen, about 0.3 pJ over the pair) is not in the figure. It stays inside the margin.

In the CI run the frame at reltol 5e-4 stopped at sf with a time step too small on the a0 edge at 321.6 ns, so the deck now runs at 4e-4 (section Frame at sf). In the clean-clone CI run of 48f1389 the frame pair takes 55.22 pJ at tt, 44.29 pJ at ss, 71.02 pJ at ff, 44.40 pJ at sf and 44.13 pJ at fs, with 0 frame and read errors at every corner, and the CPU times of the table's last line are ngspice's own with the machine shared by CI's other runs. frame_energy is judged at tt.

Frame at sf
-----------
The first clean-clone CI run with the redrawn col_io (commit 05b7fb2) stopped the frame at sf with a time step too small at 321.6 ns, on the node inside the kit buffer that drives a0, as a0 rises for row 15 of the first load. A copy of its deck cut at 345 ns failed the same way at reltol 5e-4 and with a 10 ns step cap, and ran through at reltol 4e-4 (487 s) and with method=trap at 5e-4 (344 s). The frame keeps gear and runs at 4e-4, the smaller change from the setting the earlier runs used.

Model leakage fit at ss and sf
------------------------------
In the clean-clone CI run of e45c1d3 the model bench did not finish at ss and sf within its time-out (4 minutes, tripled three times by signoff), so model_hold_agreement and model_mean_vlc gave no figure there and the hold_rows_reversed fault could not be judged. The bench's leakage deck, 200 us of the extracted square-pitch array with every electrode held at its rail, was the part that stalled. Run by hand at ss, it took 141 accepted and 36 rejected time points and 84 s for its first 10 us (6,637 Newton iterations, about 47 a point), while at tt the whole 200 us took 78 points and 2.7 s. A looser reltol (1e-3) cut the first 10 us only to 95 points and 47 s.

Cause: the deck started under uic, so every node without an .ic (wells, vh, the drivers' inner nodes) began at 0 V and the whole extracted array relaxed from there, and at ss and sf the Newton iteration crawled through that relaxation. The leakage it reads is a steady state, so the deck now starts from the operating point with the latches held at their .ic values, runs 20 us, and reads its two windows at 12 to 16 us and 16 to 19.5 us. At tt this gives -10.6424 and 6.21932 pA, the same as the 200 us run under uic to six digits. At ss the leakage deck takes 0.8 s of analysis and 21 time points.

``signoff sim signoff/tile.toml model --corner CORNER -j 1`` on the drawn tile then gives:

======  =====================  ===============  ===========
Corner  model_hold_agreement   model_mean_vlc   CPU
======  =====================  ===============  ===========
ss      0.944 %                0.2702 mV        84 s
sf      1.122 %                0.2701 mV        91 s
======  =====================  ===============  ===========

CI run time with the drawn tile
-------------------------------
`bash .ci/run` on a clean clone of e45c1d3 took 31 min 23 s of wall time and 7,778 s of user CPU plus 84 s of system CPU (2.18 CPU-hours) on 8 cores, within the macro's budget of 3 CPU-hours and 40 minutes. ngspice time of the main benches in that run, each with others sharing the machine:

====================  ==========================================
Bench                 ngspice time
====================  ==========================================
frame                 12 min 39 s (tt), 11 min 32 s to 12 min 16 s elsewhere
march_cosim           4 min 58 s (tt), 4 min 41 s (ss)
model                 77 s (tt), 75 s (ff), 80 s (fs); not finished at ss and sf
standby (ff)          2 min 43 s
peak (tt)             1 min 32 s
hold                  36 to 45 s a corner
macro                 127 s of the macro configuration's spec check for tt, ss and ff
====================  ==========================================

The two model runs that never finished held two cores for about 12 minutes each.

Bank select
-----------
bank_select (ip/bank_select.sp) is the 64-row column's only new leaf. Every column input but the Hold pins enters it through an input inverter, and it drives the four banks' decoders and both strips of column circuits. Its outputs:

===========================  ==========================================================
Output                       Logic
===========================  ==========================================================
a0_bankK, a1_bankK           a0, a1 while a5 a4 address bank K, else low
wl_en_bankK                  wl_en while a5 a4 address bank K, else low
a2_banks, a3_banks           a2, a3 buffered for all four decoders
pre_n_upper, pre_n_lower     pre_n on its half's cycles (a5 low for the upper), else high
we_upper, we_lower           we on its half's cycles, else low
sae_upper, sae_lower         sae on its half's cycles, else low
d_upperN, d_lowerN           d buffered; the lower strip's copy is low on upper cycles
qN                           q_lowerN when the latched select is high, else q_upperN
===========================  ==========================================================

The upper strip is gated by a5 as well as the lower one. Without it, every lower-half write would also swing a bit line of the upper half through its col_io, which doubles the bit-line energy that the column's budget counts once (PulsePixelTile architecture, section The 64-row column).

The output select is a latch that is open while sae is high. The address changes only at the start of a cycle, while sae is low, so the latch holds the a5 of the last read until the next read's sae rises, which is the same as capturing a5 at that rise (design review R27). A flip-flop would add devices for nothing.

Sizes. Every input inverter is a minimum NMOS with a 0.3/0.25 um PMOS except where it drives the strip gates (0.3/0.13 NMOS, 0.6/0.18 PMOS). wl_en has no input inverter. a5 gets a third inverter (0.6/1.2 um) for a5_b, which carries 17 um of gate on the lower data and strip gates. wl_en enters a NAND2 with each bank's decode, and an inverter drives the bank's line, so the timed path is two stages with a single PMOS pulling the line up. The drivers are sized by line (section Enable path below). The address gates have 0.6/0.18 um stacked PMOS and a 0.3 um NMOS on the bank input, so that a deselected bank's line returns within the cycle. The strip gates are a NAND2 with a 0.6 um NMOS stack for pre_n, which is off at rest, and NOR2 with two parallel stacks of 0.75/0.13 um PMOS for we and sae, which drive about 75 fF on the lower strip. Each data bit has a minimum input inverter, a 0.15/0.3 um driver for its upper col_io, a NOR2 with 0.6/0.18 um stacked PMOS for the lower line, and three NAND2 as the q multiplexer. The drawing changed five of these sizes (section Drawn layout below).

The multiplexer sits in bank_select. The lower strip's 16 q lines must run up the column to the q pins wherever the multiplexer sits, and in bank_select it is next to the select latch and the pins, so no select line runs across the column and no new row of cells is added to a strip.

Bench
~~~~~
benches/bank_select.sp drives the pins through kit buffers with 10 ns cycles that address rows 0, 21, 42, 63, 54 and 25, so every bank is visited and the bank changes in all but one step. bank_select drives four row decoders, and every word line carries the drawn array's 19.4 fF of word-line wiring (from `signoff extract signoff/periphery.toml pixel_array`) and 32 access gates. The lines from bank_select to bank K are lumped at 0.17 fF/um over 40 + 72 K um, and the strip lines at 25 fF (upper) and 75 fF (lower). The bench prints wl_delay_ns only when no other word line passed 0.1 VDD, the predecode lines of every bank addressed neither in the cycle nor in the one before moved by less than 0.1 VDD, the bank addressed last kept its high predecode lines under 0.1 VDD, and both strips' pre_n, we, sae, d and the q select were right from 1.5 ns into every cycle.

A low predecode line of an idle bank rests at VDD (pl0 is the decode of a1 a0 = 0), so the bench judges the movement of the low predecode lines, not their level.

Figures with the drawn row decoders extracted (C only) and bank_select's schematic, from a scratch copy of signoff/periphery.toml in which bank_select has ``layout = ""`` (``signoff sim build/scratch_bank.toml bank_select --corner CORNER -j 1``):

=====================  =======  =======  =======
Figure                 tt       ss       ff
=====================  =======  =======  =======
wl_delay_ns (max 1.5)  1.067    1.769    0.756
wl_fall_ns             1.516    2.566    1.044
other_wl_high          0        0        0
idle_bank_moves        0        0        0
strip_errors           0        0        0
ngspice CPU            65 s     64 s     61 s
=====================  =======  =======  =======

On the schematic decoders (``signoff sim signoff/periphery.toml bank_select --corner ss --schematic -j 1``) the ss delay is 1.15 ns. The drawn decoder alone gives 1.367 ns at ss from its own wl_en pin, so bank_select and the line to bank 3 add 0.40 ns, and the row misses its 1.5 ns at ss. It is listed in signoff/pending. The row cannot be met by bank_select alone, since the drawn decoder leaves it 0.13 ns.

Enable path
~~~~~~~~~~~
The first cut reached each bank through an input inverter and a NOR2 with 3.0/0.13 um stacked PMOS, and missed at ss by 0.27 ns. We made three attempts on the schematic, each run with ``signoff sim build/scratch_bank.toml bank_select --corner ss -j 1`` on the scratch copy described above (drawn decoders extracted, bank_select schematic, about 65 s of CPU each):

==================================================================  ==============
Enable path                                                          wl_delay_ns, ss
==================================================================  ==============
Inverter and NOR2 with 3.0 um stacked PMOS (first cut)              1.769
1. NAND2 of wl_en and the bank decode, then an inverter with a      1.592
   4.0/0.13 um PMOS, in every bank
2. As 1, sized by line: 4.0 um PMOS for banks 0 and 1, 12.0 um      1.560
   for banks 2 and 3, NAND2 NMOS 0.8 and 2.0 um
3. Transmission gate from the wl_en pin (1.5 and 3.0 um PMOS), no   1.680
   gate stage
==================================================================  ==============

The second attempt is kept. The decoder bench on the drawn decoder (``signoff sim signoff/periphery.toml decoder --corner ss -j 1``) gives 1.367, 1.306, 1.209, 1.182, 1.308 and 1.209 ns for rows 0, 5, 10, 15, 6 and 9 of a bank. The bank bench addresses the same rows of each bank and gives 1.560, 1.529, 1.393, 1.382, 1.532 and 1.446 ns, so bank_select adds 0.19 to 0.24 ns whatever the bank, and the wider drivers of banks 2 and 3 have taken the line out of the figure. What is left is the NAND2 and the driver, two gate delays at ss against the 0.13 ns that the decoder's slowest row leaves. The transmission gate removes the stages but hands the line to the pin driver, whose edge then slows the decoder's input pair more than the two stages cost. The row stays in signoff/pending. It can be met only by a faster decoder input or a looser row.

With the second attempt the four drivers hold 32 um of minimum-length PMOS off with VDD across them at rest. From the leakage sweep (4.26 nA per um at ff, 85 C) that is about 0.14 uA, under 4 % of the column's standby budget.

Schematic figures of the second attempt, from the same command at each corner:

=====================  =======  =======  =======
Figure                 tt       ss       ff
=====================  =======  =======  =======
wl_delay_ns (max 1.5)  0.970    1.560    0.704
wl_fall_ns             1.115    1.846    0.782
other_wl_high          0        0        0
idle_bank_moves        0        0        0
strip_errors           0        0        0
=====================  =======  =======  =======

Gates for the drawn rows
~~~~~~~~~~~~~~~~~~~~~~~~
bank_select is drawn in rows of the decoder's height, where an NMOS finger is at most 0.6 um and a PMOS finger 1.0 um, and a gate's NMOS and PMOS share their poly columns. The schematic was changed to gates that draw that way, with the same logic:

- Wider devices are parallel fingers (the strip drivers' stacks and the enable NAND2 as two or three parallel stacks, which the netlist repeats). The far drivers' NMOS became 3.6 um (twelve 0.3 um fingers under twelve 1.0 um PMOS fingers), the near ones 1.2 um.
- Every NMOS of a stack or a NOR2 has one width, so the narrow devices of the address and strip NOR2 were widened to 0.3 and 0.6 um, and the strip NAND2 stack is 0.6 um.
- The output select latch is four NAND2 (set and reset gated by sae_t, cross-coupled pair), since the clocked inverter needs different gates on its NMOS and PMOS in one column.
- The q multiplexer is three NAND2 in place of the AOI22 and its inverter.

``signoff sim build/scratch_bank.toml bank_select --corner ss -j 1`` (schematic) gives 1.578 ns at ss with every check passed (other_wl_high, idle_bank_moves and strip_errors 0).

Drawn floorplan
~~~~~~~~~~~~~~~
The plan for layout/bank_select.py, from the gates above (section Drawn layout below has what was drawn):

- The leaf is one cell in rows of 4.5 um, with the decoder's gate style (NMOS band, PMOS band, poly columns contacted above the PMOS, Metal2 stubs to Metal3 lanes, vss on Metal1 at each row edge and vdd on Metal2 along each row).
- The control part has 51 gates and 174 devices, about 98 um of row length with the 4.0 and 12.0 um drivers drawn as 1.0 um fingers. The decoder-column corner beside sense_amp holds five rows (50 um of row, less the taps), so the control part takes nine rows of the decoder column (the corner and the data row beside it) and the data row's top row over the bits for the latch and strip gates.
- Each data bit (20 devices) is three rows on the column pitch (4.05 um): the two inverters and the NOR2, two NAND2, and the output NAND2. With the top row the data row is 18 um tall, and bank_select is 41.19 um tall in the decoder column.
- In the upper strip col_io stays next to the array as drawn, sense_amp sits above it mirrored in y, and the data row sits above sense_amp. q_upper meets sense_amp's q on Metal3, d_upper and the bit lines cross sense_amp on Metal4, and sae_upper meets sense_amp's sae rail at the corner's right edge.
- a5_b, select and select_b run along the data row on Metal4. The 35 lower-strip lines leave the bits on Metal4 and Metal5 to the decoder column and run down it with the 14 bank lines and pre_n_upper and we_upper, 51 lines on two metals at 0.41 um pitch against 52 tracks in 10.72 um.

Drawn layout
~~~~~~~~~~~~
layout/bank_select.py draws bank_select as one cell 82.71 um wide and 40.50 um tall between rail centres. Nine rows of 4.5 um sit in the decoder column (x up to 10.72 um). The top four rows continue over the array's width: the three rows of each data bit sit on the column pitch of the array (column_left), and the top row holds the input inverters of pre_n, we and sae, the output latch, its select drivers and the six strip gates. Taps stand at the start of every row and in the 1.8 um strip of each quad. The gates keep the row decoder's style (NMOS band, PMOS band, poly contacted above the PMOS, vss on Metal1 at each row edge, vdd on Metal2 along each row).

Every pin reaches a vertical Metal3 lane by a Metal2 stub. A net has one lane for each 3.6 um of x in the control part, each data bit and each stretch of the top row, and its lanes are joined by a Metal4 trunk. The script places the lanes and stubs itself and stops if a pin cannot be reached. Ports are labelled on their lanes, vdd on a Metal2 rail and vss on a Metal1 rail. The 35 lower-strip lines and the bank lines are not yet carried to the cell's edge, since their path down the decoder column is the column script's.

The drawing needed five schematic changes, all for the wiring of the data row (see the failures below):

====================================  ==========================  ==========================
Gate                                  Before                      Drawn
====================================  ==========================  ==========================
xin_a5, xbuf_a5, xbus_a5              0.15/0.3, 0.3/0.6, 0.6/1.2  0.3/0.6, 0.6/1.2, 1.2/2.4
xbuf_sae                              0.15/0.3                    0.3/0.6
Output latch (xsel_high, xsel_low)    NAND2 0.3/0.3               NAND2 0.6/0.6
select, select_b                      latch nodes                 1.2/2.4 inverters
Lower data NOR2, stacked PMOS         0.6 each                    0.8 each
====================================  ==========================  ==========================

Sizes are NMOS/PMOS widths in um. bank_select now has 498 devices, 178 in the control part and 20 in each bit. The ports are unchanged, so ip/pixel_column.sp was not regenerated.

DRC and LVS pass in ``signoff run signoff/periphery.toml --only drc,lvs``. Figures from the extracted layout (C only), with the drawn decoders extracted as before (``signoff sim signoff/periphery.toml bank_select --corner CORNER -j 1``, tt and ff run side by side):

=====================  =======  =======  =======
Figure                 tt       ss       ff
=====================  =======  =======  =======
wl_delay_ns (max 1.5)  0.987    1.624    0.713
wl_fall_ns             1.071    1.798    0.746
other_wl_high          0        0        0
idle_bank_moves        0        0        0
strip_errors           0        0        0
CPU of the command     69 s     57 s     62 s
=====================  =======  =======  =======

The ss delay is 0.046 ns over the schematic's 1.578 ns, and the row stays in signoff/pending with the extracted figure. We did not rerun the schematic after the five changes above.

Failures met in the drawing
^^^^^^^^^^^^^^^^^^^^^^^^^^^
- DRC found a pSD notch under 0.31 um between the last gate of a control row and bit 0. The pSD of neighbouring gates is now merged wherever the gap is under 0.5 um.
- DRC found Metal1 0.12 um from the drain join, because the PCell's contact Metal1 of a 0.6 um NMOS reaches the top of its active area. The join is now at 1.31 um, and the output stubs moved with it (0.84, 1.31, 1.72 and 2.13 um).
- LVS found the inputs of the lower q NAND2 swapped in its stack. The select input is now next to vss, as in the schematic.
- DRC found a Metal2 notch between two stubs of one net, which the router let sit closer than 0.21 um. Stubs of one net now overlap or keep the spacing.
- The first extracted run at ss counted nine strip errors. The output latch drove the select lines along the whole data row, with select_b beside select on Metal4 switching the other way, and did not flip within the 2 ns sae pulse. a5_b fell 1.4 ns after a5, so the upper strip's pre_n was still low 1.5 ns into the first lower cycle and d_lower reached only 0.86 V at 4 ns. The a5 chain, sae_t and the lower data pull-up were widened, the latch drives the select lines through 1.2/2.4 um inverters, and the select trunks keep a free track from every other trunk. That left one error: q rose 1.79 ns after sae, where the bench samples it at 1.65 ns, and 0.61 ns of that was in the latch's own two stages. With the latch's NAND2 at 0.6 um every strip check passes.

Failures met
~~~~~~~~~~~~
- The first run counted four strip errors at ss. a5 drove the 16 lower data gates, the strip gates and the bank decode from a minimum inverter, so a5_t and a5_b reached the strip gates late, the lower strip's pre_n had not fallen 1.5 ns into a lower-half cycle and the upper strip's we stayed high past 1 ns. a5 now has a wider second inverter and a third inverter for a5_b, and the strip gates are wider.
- The lower sae reached only 0.69 V at ss within the bench's 2 ns sae pulse with 1.0/0.18 um stacked PMOS into 75 fF. They are now 1.5/0.13 um.
- A deselected bank's low predecode lines were still moving 2 ns into the next cycle at ss, because a0 and the bank decode change together, and a0_b reaches the bank's gate before the decode turns it off. The glitch runs down the bank's line into the decoder's input pair. The bank input of the address gates was widened to 0.3 um, and the bench now treats the bank addressed last as returning, not idle.
- The bench's idle-strip check at 1 ns into the cycle caught a short glitch of the idle strip's pre_n and we, because a5 and pre_n change on the same edge. It cannot be removed with gates after the input inverters, and a glitch only recharges the idle half's bit lines a little. The check starts at 1.5 ns.

Column floorplan
~~~~~~~~~~~~~~~~
ip/pixel_column.sp is written by ip/write_pixel_column.py. It has four column_bank subcircuits (pixel_array, row_decoder and hold_chain), two column_strip subcircuits (16 col_io and 16 sense_amp each) and bank_select, inside column_core, whose supply is named vpwr as in tile_core. Banks 0 and 1 share the upper half's bit lines and banks 2 and 3 the lower half's. The compact col_io and its shared control generator replace the col_io lines of column_strip only. The netlist carries no wire loads, because it is the LVS schematic of the drawn column. The lines from bank_select down the column (about 50 fF each to the lower strip and 7 to 44 fF to the banks) exist only in the layout, so a bench on this netlist with extracted leaves misses them until the column itself is drawn and extracted. tests/test_pixel_column_netlist.py checks that the committed netlist is the generator's output and that every instance has its subcircuit's port count. A flat parse of the column in ngspice found no unknown subcircuit or port mismatch.

The column is 88.92 um wide (decoder column 10.72 um, array 72.00 um, Hold column 6.20 um) and 398.06 um tall from today's leaves: four banks of 72.00 um and two strips of 55.03 um (col_io 31.84 um and sense_amp 23.19 um). Rows run from the top, so each bank is placed mirrored in y with its row 0 at its top, and rows 31 and 32 meet at the cut.

The drawn column is not assembled yet, for these reasons:
- bank_select has about 370 devices, 288 of them in the 16 data bits. At the decoder's density (about 4.5 um² a device) it needs about 1,650 um², while the corner beside the upper strip in the decoder column is 10.72 x 55.03 um (590 um²). We plan to keep the control part (about 80 devices) in that corner and draw the data bits on the column pitch in a row of their own over the upper strip, about 20 um tall.
- The bit lines run through neither col_io nor sense_amp, so each strip needs the bit lines carried over its inner leaf on Metal4, and the inner leaf's d or q carried out over the outer one.
- Abutted hold_stage cells chain through their hin and hout tracks, and abutted arrays join their bit lines. Stage 15 of one bank and stage 0 of the next must not touch, and the bit lines must be cut between rows 31 and 32, so the column script needs cut variants of the hold_stage and of the array's edge row.
- The lower strip's 16 d lines, 16 q lines, pre_n, we and sae and the twelve bank lines (about 50 lines) must run down the decoder column on Metal4 and Metal5, at 0.41 um pitch about 20 um of track width for 10.72 um of column.

Five data backgrounds
---------------------
With the solid and checkerboard backgrounds alone, two bits of one word hold the same value in both backgrounds whenever their indices have the same parity, so every write that moves one of them writes the other the same way. An idempotent coupling of the kinds "a rise forces 1" or "a fall forces 0" between such bits is then never seen. The controller now runs the six March C- elements once for each of five backgrounds:

==========  =========  ========
Background  Even rows  Odd rows
==========  =========  ========
0, solid    0x0000     0x0000
1           0x5555     0xAAAA
2           0x3333     0xCCCC
3           0x0F0F     0xF0F0
4           0x00FF     0xFF00
==========  =========  ========

Bits i and j differ in background k + 1 when bit k of i XOR j is set, so every pair of the 16 bits differs in at least one background, and March C- then tries both directions of each bit against the other written the opposite way. Odd rows take the inverse of each striped background, so background 1 is the checkerboard of the first controller. The backgrounds come from one function (background_word in rtl/march_c_bist.sv). A run at ROWS = 16 is now 800 operations and 3,208 clocks (16.04 us) from the start pin edge to bist_done.

Parameters of the logic:

============  ====  ======  ==========================================
Parameter     Tile  Column  Use
============  ====  ======  ==========================================
ROWS          16    64      words marched (4 in the transistor run)
ADDRESS_BITS  4     6       width of a and func_a
BANKS         1     4       width of hold and func_hold, all held low
============  ====  ======  ==========================================

The defaults are the tile's, so benches/cosim/march_tester.sv and the tile's flow build the same ports as before. The march_cosim bench covers the first two elements of the solid background, which are unchanged, and gave 0 errors at tt with the five-background logic (`signoff sim signoff/tile.toml march_cosim --corner tt -j 1`, 5 min 49 s of CPU with one other simulation sharing the machine). We did not run it again at ss.

Couplings within a word
-----------------------
benches/bist/faulty_tile.sv already placed the victim's shadow bit anywhere, so a coupling within a word is a COUPLING_SET or COUPLING_INVERT case with the victim in the aggressor's row. A write that moves the aggressor overrides the victim's own written bit, which is the usual model of such a fault in a word-wide write. The tile cases are 12 pairs. Two are caught by any background (R20's own example, bit 3 of row 7 rising forcing bit 9 to 0, is one of them). Each of the others needs one or two of the striped backgrounds. The column adds four such cases in banks 1 to 3.

A copy of the controller and bench cut to two backgrounds (LAST_BACKGROUND = 1 in rtl/march_c_bist.sv and BACKGROUNDS = 2 in benches/bist/bist_tb.sv, compiled with ``iverilog -g2012 -P bist_tb.ROWS=16`` in a scratch folder) missed 7 of the 12 tile cases:

- row 7, bit 3 rise sets bit 9 to 1
- row 12, bit 4 fall sets bit 6 to 0
- row 1, bit 9 rise sets bit 11 to 1
- row 2, bit 3 rise sets bit 7 to 1
- row 10, bit 14 fall sets bit 10 to 0
- row 9, bit 2 fall sets bit 10 to 0
- row 0, bit 5 rise sets bit 13 to 1

The five-background controller flags all 12. No case of the bench is a miss today. A case that fails stays in the list and shows as a failed check.

Column self-test
----------------
The column's logic is the same RTL with ROWS = 64, ADDRESS_BITS = 6 and BANKS = 4. In the bist bench its memory is the model with four banks (section "Model banks and the falling edge"), and the wrapper widens a to six bits. The 64-row run repeats every tile case and adds faults in banks 1 to 3, a coupling across the bit-line cut (row 31 to row 32), an address alias between banks (33 to 1), and address bits 4 and 5 stuck. benches/bist/run.sh runs 16, 4 and 64 rows. benches/bist/run_reset.sh runs the reset test at 16 and 64 rows and prints the sums as its figures, each run's own lines carrying its row count. benches/bist_flow/run.sh takes ``column`` as its argument and passes the three parameters to the flow as VERILOG_TOP_PARAMS under FLOW_VARIANT column. signoff/tile.toml runs it as bench bist_flow_column, with rows of our own (bist_column_route, bist_column_setup_slack, bist_column_hold_slack) at the limits of the tile's locked rows.

Self-test figures, five backgrounds
-----------------------------------
From ``signoff sim signoff/tile.toml bist bist_reset -j 1``, ``signoff sim signoff/tile.toml bist_flow -j 2`` and ``signoff sim signoff/tile.toml bist_flow_column -j 2``. The bist figures come from the logic and the real-number model in Icarus, the reset figures from the RTL in Icarus, and the flow figures from the routed logic at the flow's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with 5 % derates.

=================================  =========================  ==========  ========================
Figure                             Result                     Row limit   CPU
=================================  =========================  ==========  ========================
bist.failures                      0                          at most 0   37 s (4, 1 and 32 s)
faults caught, 16 rows             37 of 37 (12 in a word)                (same run)
faults caught, 4 rows              16 of 16 (6 in a word)                 (same run)
faults caught, 64 rows             49 of 49 (16 in a word)                (same run)
bist_reset.unknown_outputs         0 (16 and 64 rows)         at most 0   under 1 s
bist_flow.route_violations         0                          at most 0   136 s (110 s of wall)
bist_flow.setup_slack_ns           1.500                      at least 0  (same run)
bist_flow.hold_slack_ns            0.079                      at least 0  (same run)
bist_flow_column.route_violations  0                          at most 0   145 s (119 s of wall)
bist_flow_column.setup_slack_ns    1.526                      at least 0  (same run)
bist_flow_column.hold_slack_ns     0.089                      at least 0  (same run)
=================================  =========================  ==========  ========================

The bist CPU is that of each vvp run (16, 4 and 64 rows), the flow CPU the flow's own figure on two cores. The 64-row run takes most of the bench, 51 runs of 12,808 clocks each. Against the two-background logic, CI gains about 26 s in the bist bench and 145 s for the column's flow, and the model bench's longer tile deck adds about 35 s at each corner that finishes (section "Model banks and the falling edge").

Planted background slip
-----------------------
tests/faults/background_repeated.patch makes background 3 repeat the 0x3333 stripes. A fault-free tile still passes that controller. In a patched copy, benches/bist/run.sh gave 19,806 failed checks, almost all from the bench's own reference of the written words, and bist_fail missed the two couplings within a word on the tile, and three on the column, that need the 0x0F0F background (35 of 37 and 46 of 49 caught). The fault is registered against spec:bist_bench. We checked it on a copy by hand, since ``signoff run --only faults`` would also rerun the model bench at every corner for hold_rows_reversed.

Failures met with the five backgrounds
--------------------------------------
- tests/faults/down_element_runs_up.patch stopped applying, because the backgrounds function now follows runs_down and the hunk's last context line changed. The patch was made again from the same one-line slip, and the bench fails the patched copy with 39,600 failed checks.
- A first check of the reset test's reach on the 64-row logic removed the reset of the background register, and the test still counted 0 unknown outputs. That register is loaded when a test starts, so it never reaches a pin unknown, and nothing is wrong. Removing the reset of the a register instead gave 306 unknown outputs at 64 rows.

Model banks and the falling edge
--------------------------------
model/pixel_tile.sv takes BANKS (1 for the tile, 4 for the column). The address is 4 + log2(BANKS) bits wide, hold has one bit a bank, and row r follows hold[r / 16] through its own chain, with stage r mod 16. The tile's use is unchanged, since one bank gives a[3:0], one hold bit and 256 electrodes. A row whose electrode levels do not change (a write while Hold is low) no longer starts the sampling loop, which keeps the 64-row self-test run short.

The falling edge has its own fit. The blocks deck of the model bench already lowered the hold pin at 14.1 ns, so it now also times the holdb rises of the stage pair and the slowest row-1 electrode down to 0.1 VDD: T_FIRST_FALL_NS is the pin fall to holdb0's rise, T_STAGE_FALL_NS holdb0 to holdb1, and TAU_FALL_NS the time from holdb1 to the electrode at 0.1 VDD divided by ln 10. The tile deck lowers the hold pin 10 ns after it rose and times the slowest row-15 electrode down to 0.1 VDD, after checking that every one of them had reached 0.9 VDD. frame_tb times the model's last row on both edges, and the bench prints fall_error_pct beside hold_error_pct. The fall figure is printed only and gates nothing.

The falling fits run down the chain faster than the rising ones at tt (0.177 against 0.193 ns a stage), so a fall can reach row 15 ahead of a rise still on its way for a Hold pulse shorter than about 20 ps. The model delays such a fall until the rise has landed, so a short pulse cannot leave a row on.

From ``signoff sim signoff/tile.toml model --corner tt -j 1`` (fits from the drawn leaves, extracted, with the kit buffer; the tile is the extracted leaves under the schematic tile level; the model in Icarus):

=============================  =========  ========
Figure (tt)                    Rise       Fall
=============================  =========  ========
T_FIRST (ns)                   0.239      0.455
T_STAGE (ns)                   0.193      0.177
TAU (ns)                       0.348      0.172
Tile, first row (ns)           0.240      0.457
Tile, stage (ns)               0.194      0.181
Tile, pin to row 15 (ns)       3.971      3.573
Model, pin to row 15 (ns)      3.946      3.506
Agreement (%)                  0.62       1.88
=============================  =========  ========

The rising fit and its figures are as before. Timed with the rising fit, as the model did before, the fall would have come out at 3.95 ns against 3.57 ns, 10 % late. The design review measured 2.74 ns at tt on an earlier array, and we have not traced the difference to today's 3.57 ns. The module's defaults are now this tt fit. The bench took 128 s of CPU alone and 141 s with the march_cosim run beside it, of which the tile deck is 81 s, up from about 45 s, because it runs to 20 ns for the fall. We ran only tt, since the leakage fit is known to stall at ss and sf. With tests/faults/hold_rows_reversed.patch applied in the worktree for one run and then reverted, the same command at tt still printed every figure, with hold_error_pct at 284 % and fall_error_pct at 318 %, so the fault keeps failing its row rather than stopping the bench. That run took 163 s of CPU against the bench's 4 minutes.

Column bank order
-----------------
benches/model/frame_tb.sv takes BANKS. With four banks it loads each bank in turn and raises that bank's Hold pin after its 16 writes, displays for 1 ms from the last one, lowers all four pins, reads rows 0 and 63, and only then ramps VCOM. Sub-frame B repeats this order with the inverse pattern. After each swap every bank stays dark until its own reload, so bank 3 is blanked for 64 write cycles a sub-frame where the tile is blanked for 16. The model bench runs it after the tile's frame with the same fit and prints column_mean_vlc_mv, the largest magnitude over the 1,024 pixels:

=====================  ==========  ================================
Frame, 1 ms displays   mean_vlc    Pixels
=====================  ==========  ================================
Tile (one bank)        0.300 mV    all within 0.2 uV of each other
Column (four banks)    0.875 mV    worst in bank 3 (row 63)
=====================  ==========  ================================

Both come from the tt run above. Banks 0 to 3 of the column show 0.300, 0.492, 0.683 and 0.875 mV, 0.192 mV more for each bank loaded ahead of it (16 cycles of 20 ns at VDD over the 2 ms pair). The column run takes about 11 s of Icarus CPU. Its figure is printed and gates nothing, since the column's rows belong to the column's own configuration.

Shared column control
---------------------
The column control is now made once. col_ctrl (ip/col_ctrl.sp, layout/col_ctrl.py) takes pre_n and we through their input pairs and holds the break-before-make logic that each col_io used to repeat: pch_gb = NOR(pre_t, wen), pch_g = NOT pch_gb, wen_b = NAND(we_t, pre_t, pch_g) and wen = NOT wen_b. It drives pch_g, pch_gb and wen into all 16 columns. Each col_io (ip/col_io.sp) keeps its data latch, clocked by pch_g and pch_gb, the precharge and equaliser devices on pch_g, and the write driver with its shared enable device on wen. d enters at the latch's clocked inverter, which with the dl inverter is the column's input pair, so d_b and d_t are gone. The latch opens only once the precharge gate is low, after wen has fallen, so new data never reaches the bit lines through the last write's enable.

Ports
~~~~~
========  ======================================  =================================================
Leaf      Ports                                   Drawn
========  ======================================  =================================================
col_ctrl  pre_n we pch_g pch_gb wen vdd vss       10.72 x 11.51 um, left of column 0, above the row decoder
col_io    bl blb pch_g pch_gb wen d vdd vss       4.05 x 11.51 um, one a column
========  ======================================  =================================================

Both are drawn with the row drawer of layout/col_io.py, which now takes the cell width and extra points that a track must reach (a pin or the cell edge). col_io has the same four rows as the bottom of the previous cell (write driver, precharge, latch PMOS, latch NMOS) and no control logic, so it is 11.51 um tall against 31.84 um. The floorplan contract is kept: bl and blb on Metal3 at BL_X and BLB_X from the bottom edge, the vss shield at SHIELD_X, d on Metal3 at x = 2.71 um leaving the top edge, and col_io_gap with the strip's supply tracks from edge to edge. The lines that cross every cell and filler on Metal2 are:

======  ==========================
Net     Height in col_io (um)
======  ==========================
vss     0.85 and 9.38
wen     3.65
vdd     4.12 and 5.90
pch_g   5.49
pch_gb  10.75
======  ==========================

col_ctrl carries these lines at the same heights to its right edge, so column 0's col_io joins it by abutment, and labels pre_n and we on Metal2 at x = 0.2 um. Its NMOS row sits below its PMOS row with each gate's NMOS under its PMOS, from the input pairs on the left to the precharge driver on the right. Its track heights and riser columns came from a scratch planning script that checks the Metal1 and Metal2 spacing rules of the drawer and searches riser columns at random, and they are entered as tables. A scratch layout of col_ctrl, the row decoder, the array and eight col_io with two fillers, as the macro places them, was clean in the kit's three KLayout decks. make layout draws col_ctrl before the macro. layout/pixel_tile.py still reads pre_n and we from col_io and stops with a KeyError until the macro takes them from col_ctrl.

Sizes
~~~~~
Generator sizes, in um:

==================================  ==============  =============================
Stage                               NMOS            PMOS
==================================  ==============  =============================
pre_n input pair (pre_b, pre_t)     0.6, 2 x 0.6    0.6/0.25 (off at rest), 0.6
we input pair (we_b, we_t)          2 x 0.3, 0.3    0.3, 0.3/0.25 (off at rest)
NAND3 (wen_b)                       3 x 0.6         1.2, 1.2, 1.2
wen driver                          0.6             1.2/0.18 (off at rest)
NOR2 (pch_gb)                       1.2, 1.2        2 x 1.2 (off at rest)
pch_g driver                        2 x 1.2         2.4
==================================  ==============  =============================

Every length is 0.13 um unless given. Stacks marked 2 x or 3 x are series devices that sit off at rest, and every other device that sits off with VDD across it is a PMOS at 0.18 or 0.25 um. Wide devices are drawn as parallel fingers of 0.6 or 1.2 um. In col_io the precharge devices are now 0.3/0.13 um and the equaliser 0.15/0.13 um (0.18 um before), since the bit lines float at VDD at rest and the shorter gate carries less charge, and the write devices are 0.5/0.13 um (0.8 um before). The latch is unchanged.

The NAND3's PMOS are wide and its NMOS narrow on purpose. The NAND sees pch_g rise through about 0.13 pF of wiring and gates, and the wide PMOS hold wen_b high until pch_g is close to VDD, so wen starts to rise only after the precharge gate is above 0.9 VDD.

Figures
~~~~~~~
The col_io bench now runs col_ctrl and 16 col_io as they sit in the tile. Column 0 carries the 16 schematic pixel9t and the sense amplifier as before. Columns 1 to 15 write the same data into 18.6 fF fixture capacitors on their bit lines, and the col_io_gap fillers' share of each control track is a 2.1 fF cparasitic. control_we_high_fc is the column control charge of one write pulse per column: the charge of col_ctrl and of the 16 col_io over the pulse, less the bit-line recharge of all 32 lines, divided by 16, the largest of three writes. The first write starts with every bit line at VDD and the two others recharge the lines written before. Column 0's recharge comes from its rising charge curve as before, and the fixture lines' from a falling curve of blb1 at rest. Each figure below is from ``signoff sim signoff/periphery.toml col_io --corner CORNER -j 1`` on the extracted col_ctrl and col_io. Each run took 34 to 45 s of ngspice analysis time.

==================================  =======  =======  =======
Figure                              tt       ss       ff
==================================  =======  =======  =======
write_low_ns (row max 2.5)          1.34     2.18     0.95
precharge_ns (row max 4)            2.12     3.48     1.49
control_we_high_fc                  33.8     30.3     38.7
control_first_write_fc              28.6     25.7     32.6
control_generator_fc                21.1     18.9     23.5
control_we_low_fc                   15.7     14.2     17.5
break_before_make_ps                36       100      15
precharge_time_ns                   2.32     3.80     1.63
bitline_cap_ff                      18.4     19.7     17.2
col_write_errors, col_read_errors   0, 0     0, 0     0, 0
==================================  =======  =======  =======

The previous column drew 92.4 fC at tt under the old definition, which had no recharge to subtract. Both rows hold at the three corners, but the control charge is almost three times the 12 fC aimed at, and signoff/pending lists it. The extracted wiring of one col_io is 20.3 fF in all, against 67.2 fF before. Of it, pch_g carries 5.2 fF, pch_gb 2.2 fF and wen 1.5 fF, so each column adds about 10 fC of wiring charge to the generator. dl and dl_b carry 5.9 and 5.0 fF, and one of them rises in every write that changes the data. Both are spread over the Metal3 risers and the Metal2 channels of the row drawer, and the largest single couplings are pch_g to dl (1.45 fF) and to the two supplies (1.3 fF each). On the schematic (the same command with --schematic) the final sizes give 13.0 fC at tt, 8.3 fC of it in the generator, with the write at 0.75 ns and the precharge at 0.97 ns, so even a column without wiring sits just above the aim. In signoff/tile.toml, where col_ctrl is not listed and stays schematic, ``signoff sim signoff/tile.toml col_io --corner tt -j 1`` gives 31.8 fC in 33 s. ``signoff run signoff/periphery.toml -j 2`` passes with col_ctrl and col_io DRC clean and matched, the rows above and 0 errors in the sense amplifier's 200 mismatch runs, which now load the bit lines with the extracted col_ctrl and col_io (8 min 45 s of wall time, 17 min 11 s of CPU). The standby bench and the frame have not been run with the new column.

Failures met
~~~~~~~~~~~~
- The first bench counted the break-before-make gap in the first write too, where wen is already low before pre_n falls, and printed no figure. The falling-edge gap is now taken only in the two writes after a write.
- With the first generator (pch_g driver 1.5 um, NAND3 PMOS 0.3 um) the extracted column let wen rise 0.15 ns before pch_g reached 0.9 VDD at tt, so the bench printed no figure. The pch_g driver went to 2.4 um, the NOR2 PMOS to 1.2 um and the NAND3 PMOS to 1.2 um.
- Narrowing the NAND3 and the wen NMOS to 0.3 um instead also closed the gap, but wen then fell so slowly that the precharge took 3.26 ns at tt and did not finish within the bench's window at ss. Those devices are back at 0.6 um, and the pch_g pull-down stack went from 0.6 to 1.2 um.
- In col_ctrl the n-tap 0.40 um from the left edge had 0.22 um of n-well around it (NW.e wants 0.24 um), the p-tap's pSD came 0.12 um from an NMOS (pSD.d wants 0.18 um), and a gate pad 0.32 um wide met a via pad of another net 0.16 um away, because the planner took gate pads as 0.21 um wide. The n-tap moved to 0.45 um with the PMOS row, the p-tap to 0.34 um, and the planner now uses the pad's own width.
- The first planner runs found no track for pre_t, we_t or wen in the middle channel, where every NMOS gate of one net sits below a PMOS head of another and the four control lines at col_io's heights fill the rest. The control lines now reach the right edge from their own risers instead of being the nets' channel tracks, the NOR2 and pch_g driver chains were reversed to break a cycle of such orderings, and the channel between the rows holds 13 track heights.
- Moving col_io's dl riser next to d put d and dl on one Metal2 height and shorted them, which LVS found. The risers are back in the drawer's order except pch_g and vdd, which swapped, and that cut pch_gb's wiring from 2.85 to 2.17 fF.

Column wiring
~~~~~~~~~~~~~
We redrew the wiring of col_io to take the latch and clock nets off the Metal3 risers and Metal2 channels that the row drawer gives every net. The rows, the devices and their sizes are unchanged, and so are the heights of the full-width tracks, the bit lines, the shield and d. The changes are:

- Both latch rows start at the same x, so every latch gate lies under its partner in the NMOS row. dl, d and dl_b run straight across in poly from the PMOS gate to the NMOS gate, and pch_g crosses from the PMOS input gate to the NMOS keeper gate in a poly jog above the pch_gb contact. The drawer leaves a gate whose net is None to the caller.
- The latch's contacts in the channel between its rows sit off their gates (pch_gb left of its gate, dl_b between the d and dl_b gates), which frees the columns above the dl_b and dl drains. Each net's PMOS and NMOS drains are joined there on Metal1, so the channel below the latch holds only pch_g and vdd.
- pch_g is contacted below the PMOS latch row and drops on Metal1 to the precharge gates' pads on its own track, so it has no riser. Only d and pch_gb still reach the top channel.
- The vss riser continues the shield at SHIELD_X up to the upper vss track, away from the signal risers, and the dl, dl_b and vdd risers were moved so that no two signal risers run side by side at the minimum pitch.

The extracted wiring of one col_io, as the sum of Magic's capacitors on each net in the netlist of ``signoff extract signoff/periphery.toml col_io``:

========  ===========  ==========
Net       Before (fF)  After (fF)
========  ===========  ==========
pch_g     5.17         2.33
pch_gb    2.17         1.74
wen       1.45         1.45
dl        5.92         2.88
dl_b      4.96         3.01
d         2.41         0.87
bl        1.76         2.29
blb       2.57         2.58
All nets  20.3         14.7
========  ===========  ==========

What is left on pch_g is mostly its full-width track beside the vdd track at 5.90 um, over the n-well of the two PMOS rows. bl gains 0.5 fF from the longer shield beside it, which moves the bench's bit-line capacitance by less than 0.1 fF. At the frame weights of 0.83 pJ per fF on the control lines and 0.37 pJ per fF on dl or dl_b, the cut is worth about 4.6 pJ over the frame pair (an estimate, not a run).

The col_io bench on the redrawn cell, from ``signoff sim signoff/periphery.toml col_io --corner CORNER -j 1`` with col_ctrl and col_io extracted. Each run took 29 to 38 s.

==================================  =======  =======  =======
Figure                              tt       ss       ff
==================================  =======  =======  =======
write_low_ns (row max 2.5)          1.21     1.98     0.87
precharge_ns (row max 4)            1.72     2.83     1.21
control_we_high_fc                  23.5     21.0     27.1
control_first_write_fc              22.9     20.5     26.3
control_generator_fc                16.0     14.2     18.1
control_we_low_fc                   11.0     9.9      12.4
break_before_make_ps                91       166      56
precharge_time_ns                   1.93     3.15     1.35
bitline_cap_ff                      18.4     19.7     17.2
col_write_errors, col_read_errors   0, 0     0, 0     0, 0
==================================  =======  =======  =======

control_we_high_fc at tt fell from 33.8 to 23.5 fC (13.0 fC on the schematic). The three steps gave 25.5 fC (poly across the latch, the vss riser on the shield line, risers spread out), 24.6 fC (pch_g without a riser) and 23.5 fC (the drains joined on Metal1). The generator's own share fell from 21.1 to 16.0 fC because it drives less wiring. The break-before-make gap grew from 36 to 91 ps at tt. In the tile configuration, ``signoff sim signoff/tile.toml frame --corner tt -j 1`` now gives 55.1 pJ for the frame pair against 59.85 pJ before and the 60 pJ limit (11 min 54 s of CPU), with col_ctrl, col_io and the other drawn leaves extracted and the fillers' share of the control tracks still left out. The frame was not run at ss or ff. ``make layout`` builds every leaf and the macro, ``signoff run signoff/macro.toml --only drc,lvs,lef`` passes, and ``signoff run signoff/periphery.toml --only drc,lvs`` passes for col_io and col_ctrl (bank_select is still open).

Failures met in the redrawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
- The first drawing with poly across the latch put short pch_g and pch_gb pieces on one Metal2 height in the latch channel. The drawer stretches a short piece to the area rule towards the cell's middle, so pch_g's piece grew left into pch_gb's, and the extraction reported the two ports shorted. pch_g's piece was given an extra point to its right. The later drawing has no pch_g piece in that channel.
- Moving the dl riser to the right of the cell and dl_b's to the left, to shorten their lower tracks, raised the wiring instead (dl's lower track then ran 2 um beside wen, and pch_g's riser sat next to dl_b's). Moving pch_gb's riser onto its contact or away from the shield did not help either. Neither was kept.

The 64-row column on transistors
--------------------------------
signoff/column.toml (kind models, rows of our own, not locked) judges the column of ip/pixel_column.sp with every leaf drawn and extracted with capacitance only: pixel_array, row_decoder, col_ctrl, col_io, sense_amp, hold_stage and bank_select. The column level comes from the schematic, so the lines that run from bank_select down the column are not in these figures until the column itself is drawn (signoff/pending, column_layout). The decks are generated by benches/column_program.py into benches/lib.

=======================  ==========================================================================================
Bench                    What it runs
=======================  ==========================================================================================
column_rw                rows 0, 31, 32 and 63 written with opposite words and read back, a read of row 31 followed by a write to row 40 with q checked 10 ns into that cycle, and every latch of the column checked after the last cycle (9 cycles)
column_model             the model bench in its column mode: the block fits at the corner, the column's Hold edge with the four pins tied and all ones, and the model with four banks
column_standby           all ones and all zeros, Hold low then high, pins at rest, two late windows a state (`make column`, ff)
=======================  ==========================================================================================

CI runs column_rw and column_model at ss, and `make column` runs them at the other corners with the standby at ff. The rows are column_rw_errors (0), column_row63_t90 (10 ns from the Hold pin) and column_model_agreement (15 %). The planted slip tests/faults/column_hold_rows_reversed.patch wires every bank's chain from row 15. On a patched copy at ss the column's row 63 reached 0.9 VDD 1.59 ns after the pin against the model's 6.59 ns, an error of 314.6 %, so column_model_agreement catches it.

The column's operating point does not converge. The first Hold deck started from the operating point with every latch held by .ic, and ngspice was still in dynamic gmin stepping when signoff stopped it after 6 minutes. Every column deck now starts under uic with the latches and VCOM set by .ic, and the Hold edge and the first cycle come 2 ns and 20 ns later. The first standby run at ff then stopped at its first time point with a time step too small, because its 10 ns first step jumped the whole column from 0 V. It now starts with a 0.1 ns step.

Column figures
~~~~~~~~~~~~~~
The ss column is from the clean-clone CI run. The other corners are `make column` on commit 9451402 (``signoff sim signoff/column.toml BENCH --corner CORNER -j 1``), whose column circuits and bank_select are those of the CI run; its six runs ran together with other simulations on the machine.

=====================  ========  ========  ========  ========  ========  ==========================================
Figure                 tt        ss        ff        sf        fs        Limit
=====================  ========  ========  ========  ========  ========  ==========================================
column_rw errors       0         0         0                             0
row 63 t90, column     4.008 ns  6.703 ns  3.049 ns  4.757 ns  5.066 ns  10 ns
row 63 t90, model      3.946 ns  6.587 ns  2.996 ns  4.663 ns  4.973 ns
model agreement        1.558 %   1.736 %   1.726 %   1.968 %   1.837 %   15 %
column_rw time         1,155 s   818 s     1,122 s                       ngspice elapsed
column_model CPU       312 s     199 s     292 s     333 s     329 s     the bench's own figure
=====================  ========  ========  ========  ========  ========  ==========================================

The column_rw runs at tt and ff shared the machine with up to nine other runs, which is why they took longer than the CI run at ss. The standby bench ran once at ff (``signoff sim signoff/column.toml column_standby --corner ff -j 1``) and had not finished after its 30 minutes (1,694 s of CPU), so it gives no figure and `make column` leaves it out. The chained and star peak, the rolling update and the column frame pair have no bench yet. All four are listed in signoff/pending.

CI run time with the column
---------------------------
`bash .ci/run` on a clean clone of 48f1389, with an empty HOME and CI=true, exited 0 after 42 min 56 s of wall time and 13,215 s of user and 143 s of system CPU (3.71 CPU-hours) on 8 cores, over the budget of 40 minutes and 3 CPU-hours. signoff/tile.toml, signoff/array.toml, signoff/macro.toml and signoff/column.toml ended SIGNOFF PASS and signoff/periphery.toml OPEN on bank_select_wl_delay. ngspice time of the main benches in that run, with the other runs sharing the machine:

=========================  ================================================
Bench                      ngspice time
=========================  ================================================
frame                      1,050 s (tt), 1,022 to 1,062 s at the others
column_rw (ss)             1,016 s
march_cosim                331 s (tt), 332 s (ss)
column_model (ss)          254 s, and 323 s again for its planted fault
standby (ff)               244 s
array                      150 to 173 s a corner
macro                      139 to 146 s a corner
model                      146 to 159 s a corner (the bench's own figure)
peak (tt)                  134 s
bank_select                87 to 106 s a corner
decoder                    89 to 95 s a corner
hold                       51 to 64 s a corner
col_io                     43 to 50 s a corner
hold_stage                 22 to 24 s a corner
bist_flow, column flow     127 s and 144 s of flow CPU
=========================  ================================================

The frame's reltol went from 5e-4 to 4e-4 in this change (section Frame at sf), which raised its time from about 13 to about 17.5 minutes a corner, and the column adds about 27 minutes of CPU. Both are listed in signoff/pending with the levers not yet tried.

Column March element through d_cosim
------------------------------------
The column_march_cosim bench (benches/column_march_cosim.sp) runs the column's self-test logic in Icarus inside ngspice through d_cosim, as the march_cosim bench does on the tile, against the column of ip/pixel_column.sp with every leaf drawn and extracted with capacitance only and the column level from its schematic. It uses the column harness of the column_rw bench, and every latch starts at one. The tester (benches/cosim/column_march_tester.sv) builds the logic with the column's ADDRESS_BITS = 6 and BANKS = 4 and with ROWS = 4, and adds 30 to the controller's address, so its four words land on rows 30 to 33. The controller and the test multiplexer are the product's, unchanged. The tester refuses an odd first row, because the controller takes a word's row parity for the striped backgrounds from its own address bit 0. ``make cosim`` compiles both testers into build/cosim.

The run covers ⇕(w0) and ⇑(r0,w1) of the solid background, twelve memory cycles, as on the tile. Rows 30 and 31 sit in bank 1 on the upper bit lines, and rows 32 and 33 in bank 2 on the lower ones, so a[5] rises with the third write, and the third read is the first through the lower strip. The bench counts as errors:

- a read whose sae rise at the column's pin is not 5 ns (within 0.3 ns) after its wl_en rise
- a q bit that is not 0 at 4 ns after a read's sae rise
- a latch of rows 30 to 33 that does not hold one before the first word line, 0 after the first element or 1 after the second
- a latch of any other row of the column that does not hold one after either element
- bist_fail if it is not low at the end
- a failed measure of the cycle times, which keeps a failing sentinel, as do the level and latch measures

Every read of ⇑(r0,w1) expects 0, so the q checks alone cannot tell a correct read of row 32 from an output left on the upper strip's last word. The column_rw bench covers that path with opposite words, and here the latch checks see a write that lands in the wrong half. tests/test_column_march_tester.py runs the tester over its whole test (five backgrounds, 200 word lines) against an ideal 64-row memory in Icarus. Every word line falls on rows 30 to 33, the first element runs 30, 31, 32, 33, the other rows and the Hold pins stay untouched and bist_fail stays low. A stuck bit in row 31 or in row 32 raises bist_fail.

signoff/column_long.toml includes signoff/column.toml and adds the bench and its row, column_march_on_transistors (errors at most 0 at ss). `make column` runs it first, into build/column/march-ss. `make signoff` leaves the file out, as it does signoff/column.toml.

==========  ======  ===============================================  ====================================
Corner      Errors  sae rise after wl_en rise, at the column's pins  CPU
==========  ======  ===============================================  ====================================
ss          0       4.96 ns (all four reads)                         1,146 s (ngspice elapsed 1,126 s)
==========  ======  ===============================================  ====================================

The figures come from ``signoff sim signoff/column_long.toml column_march_cosim --corner ss -j 1 --out build/cosim_col_ss`` on the extracted leaves. The CPU is user plus system time from /usr/bin/time around that command, including the extraction of the seven leaves. Up to seven other simulations shared the eight cores. signoff's table reports the row as met on the schematic, and its run notes name the kit's sg13g2_buf_2 as a schematic. The run's cells.spice holds every leaf extracted.

The 277 ns took 2,396 accepted time points and about 4.1 s of CPU a nanosecond, or 82 s a memory cycle, within the 25 minutes set for this run, so both elements were kept. The run met no failure. Before it, we checked the control block on a copy of the run deck cut at 55 ns (``ngspice -b``, 213 s of CPU). The copy passed its first write and had no later cycle, every measure after the cut failed, and the bench counted 2,118 errors, so a read or latch that the run does not reach is never a pass.

Column layout
-------------
layout/pixel_column.py assembles the 64-row column from the leaves' GDS in build/gds into build/gds/pixel_column.gds, and `make layout` runs it after the macro. It places the leaves, makes two cut variants, and draws straps, vias and the pins. It draws no device. The column is 107.99 x 392.76 um.

Floorplan
~~~~~~~~~
Heights are from the column's bottom edge.

=================================  ==================  =====================================================
Part                               y (um)              Contents
=================================  ==================  =====================================================
Lower strip                        0 to 34.70          sense_amp (array edge up), col_io mirrored above it
Banks 3, 2, 1, 0                   34.70 to 322.70     72 um each, mirrored, row 0 of each bank at its top
Upper strip                        322.70 to 357.40    col_io, sense_amp mirrored above it
bank_select                        336.20 to 376.70    nine rows in the decoder column, data rows from 358.70
Top channel                        377.50 to 392.26    37 Metal4 rows at 0.41 um pitch
=================================  ==================  =====================================================

Across the column there are the left channel (0 to 9.20 um), the decoder column (9.20 to 19.92 um), the array (19.92 to 91.92 um), the Hold column (91.92 to 98.12 um) and the right channel over and beyond the Hold column (to 107.99 um).

Each bank is placed mirrored in y, so rows run 0 to 63 from the top, and rows 31 and 32 meet where bank 1 sits on bank 2. The four arrays abut directly, so bit lines, shields and the strip supply tracks continue across every bank boundary on Metal3. The script makes two cut variants of the drawn leaves:

- pixel_array_cut, used for bank 1, whose last row of quads uses pixel9t_cut. Its bl and blb Metal3 end at 4.29 um instead of 4.5 um, which leaves the 0.21 um of M3.b to bank 2's row 0. This is the only cut of the bit lines.
- hold_stage_cut, the last stage of every bank, whose hout ends at 4.29 um, so that a bank's last stage does not drive the next bank's first hin.

The variants drop the leaf's pin shapes, since a label box would otherwise sit off the shortened metal.

Both strips keep col_io next to the array, so the bit lines cross only col_io (11.51 um) on Metal4, at x = 0.55 and 3.70 um of each column, with a via at each end onto col_io's and sense_amp's bit-line stubs. col_ctrl sits beside each col_io in the decoder column, mirrored in the lower strip.

bank_select is placed at the decoder column's left edge, so its data bits fall on the array's columns. Its five lower rows in the decoder column sit beside the upper sense_amp, and its data rows sit 1.3 um above sense_amp. With a gap of 1.5 to 2.1 um, its Metal2 stubs at the right edge of the decoder column come within 0.21 um of sense_amp's full-width lines. Its n-wells in rows 2 and 3 end 0.55 um short of sense_amp's, so the script joins them with NWell boxes.

Wiring
~~~~~~
The column has no router. Each net below has its own fixed path, and the track of every long line is listed in the script.

====================================================  ============================================================
Nets                                                  Path
====================================================  ============================================================
d0 to d15, q0 to q15                                  Metal5 from bank_select straight up to the top edge
d_upper0 to d_upper15                                 Metal4 down into the gap, across to x = 2.71 um and over sense_amp to col_io's d
q_upper0 to q_upper15                                 Metal5 down into the gap, Metal3 onto sense_amp's q
sae_upper                                             Metal5 down over sense_amp to the filler of quad 1, a via stack onto the sae line
d_lower0 to d_lower15, q_lower0 to q_lower15          Metal5 up to the top channel, a Metal4 row east, a track down the right channel, a Metal4 row of the lower bus west, and a Metal5 drop onto col_io's d or sense_amp's q
sae_lower                                             as the lower data lines, onto the sae line in the filler of quad 3
pre_n_upper, we_upper, pre_n_lower, we_lower          Metal5 up to the top channel, a Metal4 row west, a Metal4 track down the left channel, Metal2 onto col_ctrl's pins
a0_bankK, a1_bankK, wl_en_bankK, a2_banks, a3_banks   Metal5 west from bank_select's lanes in the decoder column, a Metal4 track down the left channel, Metal2 onto each decoder's pins
a0 to a5, wl_en, pre_n, we, sae                       Metal5 west from bank_select's lanes to the left edge
vdd, vss                                              the leaves' rails and strip tracks as in the tile, and two Metal3 straps in the left channel from bank 0's top decoder row to bank_select's first row
====================================================  ============================================================

bank_select's ports are Metal3 lanes 0.72 um long. The script reads their labels and puts each via3 on its lane where a Metal4 pad clears bank_select's trunks, and stretches the lane on Metal3 where it must. The q_upper and q_lower lanes lie under the select trunks, so their vias are up to 0.49 um below the lanes. Ports at one height in the decoder column are staggered by 0.41 um before they turn west.

The right channel has Metal5 tracks every 0.82 um from over the Hold column and Metal3 tracks between them beyond the hold stages' Metal3, so no two neighbouring tracks share a metal. In the left channel each line that runs past bank 1 has a line beside it that ends at bank 0, at bank 1 or at the upper col_ctrl. Below bank 2 the long lines are therefore 0.82 um apart.

Pins
~~~~

=====================================  ======  ==============================================
Pins                                   Metal   Place
=====================================  ======  ==============================================
a0 to a5, wl_en, pre_n, we, sae        M5      left edge
d0 to d15, q0 to q15                   M5      top edge
hold0 to hold3                         M4      right edge, at the first row of each bank
vdd, vss                               M3      bottom edge, on the lower strip's supply tracks
e0_0 to e63_15                         M5      the electrode plates
=====================================  ======  ==============================================

The drawing keeps the hierarchy of ip/pixel_column.sp, so ip/write_pixel_column.py was not changed.

Checks
~~~~~~
Each check below ran as ``signoff run signoff/column_layout.toml --only GROUP`` on commit 1dc7c2c. The CPU figures are user and system time from /usr/bin/time. KLayout's DRC runs on more than one thread.

==========  ===================================================  =============  ========
Check       Result                                               CPU            Wall
==========  ===================================================  =============  ========
drc         0 errors                                             86.7 + 2.0 s   54 s
lvs         12,692 devices and 1,072 ports match                 39.2 + 5.5 s   45 s
pex         15,580 fF of wiring, capacitance only                39.8 + 4.6 s   44 s
==========  ===================================================  =============  ========

Extracted wiring of the column's own lines, as the sum of Magic's capacitors on each net in the pex netlist:

==========================================  ==============  ==========================
Net                                         Wiring (fF)     Floorplan estimate (fF)
==========================================  ==============  ==========================
d_lower0 to d_lower15                       73 to 138       about 50
q_lower0 to q_lower15                       71 to 146       about 50
sae_lower, we_lower, pre_n_lower            105, 98, 66     about 50
a0, a1 and wl_en of banks 2 and 3           73 to 103       up to 44
a2_banks, a3_banks                          68, 68          up to 44
a0, a1 and wl_en of banks 0 and 1           25 to 57        7 to 25
d_upper, q_upper                            4 to 6
bl and blb of either half                   27 to 51
==========================================  ==============  ==========================

Most of each long line's wiring is coupling to the lines beside it. The first drawing had all 33 right-channel tracks on Metal5 at 0.41 um and gave 180 to 227 fF on the lower data lines, about 100 fF of it to each neighbour. Spreading the tracks as described above halved it. What is left is mostly the 0.41 um pitch of the top channel and of the lower bus, and in the left channel the lines to bank 2 beside those to bank 3. The lower strip's lines carry up to twice the 75 fF that benches/bank_select.sp gives them.

signoff/column_layout.toml has no bench row yet, so its spec check is OPEN on a row of signoff/pending, and a whole ``signoff run`` of it took 139.8 s of user and 4.8 s of system CPU (60 s of wall time).

Write and read on the extracted column
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
column_rw ran once at ss on the whole column extracted with capacitance only, from a local copy of signoff/column.toml that lists pixel_column with its layout (``signoff sim COPY column_rw --corner ss -j 1``, commit 1dc7c2c). It took 1,134 s of user and 5 s of system CPU, 1,051 s of it ngspice's analysis, and printed 1,056 errors. 1,024 of them are latch checks that read nothing. signoff renames the deck's probes into the flat names of the extracted netlist (xcol.xcore_xbank0_xarray_xr0q0_xc0_q), but the names that the deck builds in its foreach loops come out half renamed, so their save fails and no latch is kept. A scratch copy of the run's deck with those names corrected, run by ngspice in the same folder layout (1,061 s of user CPU), gave 33 errors: 32 q errors and 1 latch error.

==========================  ==================  ====================================================================
Cycle                       Errors              What was seen (times from the cycle's start, sae rises at 15 ns)
==========================  ==================  ====================================================================
read row 0 (upper)          0                   sae_upper at 50 % at 15.93 ns, q at 18.6 ns
read row 31 (upper)         8                   the rising bits of q at 0.49 to 0.71 V at the 19 ns sample, q at 50 % at 18.9 ns
row 31 held into cycle 7    0
read row 32 (lower)         8                   sae_lower at 50 % at 16.26 ns, the output latch at 18.8 ns, q_lower1 at 50 % at 19.95 ns, so q still shows the lower latches' starting state (all ones)
read row 63 (lower)         16                  q still shows row 32's word at 19 ns
latches after the last      1                   row 63 holds 0 in column 1, which was written 1 (d_lower1, 138 fF)
==========================  ==================  ====================================================================

The bit lines of both halves were fully split by 15 ns in every read, and every latch that was not written kept its data, so the array, the cut and the banks are not the cause. The lower strip's lines are. q_lower reaches the q multiplexer over 71 to 146 fF of wiring, driven by the sense amplifier's static output latch, sae_lower carries 105 fF against the 75 fF that bank_select was sized for, and d_lower1's 138 fF left the write of row 63 short in that column. The schematic column level, where these lines carry no wiring, gives 0 errors at ss (section The 64-row column on transistors). The read of row 31 is slowed by the upper sae line, and q reaches 50 % only 0.06 ns before the sample.

The levers, not yet tried, are a lighter bus for the lower strip (the top channel's and the lower bus's rows at 0.82 um pitch, shorter rows by turning down a channel at each side), a buffer between each lower sense amplifier and its q_lower line, and wider strip drivers in bank_select. The row is in signoff/pending as column_layout:spec.

Failures met
~~~~~~~~~~~~
- The first assembly had Metal4 and Metal5 spacing errors (M4.b, M5.b) where a wire turned onto a track or a staggered port ran beside an unstaggered one. Every segment was drawn as a box extended 0.145 um at both ends, which left a stub past each corner 0.165 um from the next track. Wires are now paths, extended only at their two ends.
- NW.b and M2.b between bank_select's decoder rows and the upper sense_amp, described under Floorplan.
- Pin.f_M3 in bank 1: the array's pin label boxes stayed in the cut variant beyond the shortened bit lines.

CI run time with trapezoidal integration
----------------------------------------
The frame at reltol 4e-4 with gear integration was the largest part of the 3.71 CPU-hours of the clean-clone CI run of 48f1389. We ran the frame and the other long benches with ``.options method=trap`` at reltol 5e-4 in a worktree, one ``signoff sim ... --corner C -j 1`` run each, with five to seven runs sharing the eight cores:

=====================================  ======================  ======================  =========================================
Bench and corner                       Gear (as before)        Trap, reltol 5e-4       Figures
=====================================  ======================  ======================  =========================================
frame, tt                              796 s (4e-4)            571 s                   55.22 and 55.38 pJ, 0 errors in both
frame, ss, ff, sf, fs                                          587, 541, 558, 581 s    43.95, 71.29, 44.65, 43.99 pJ, 0 errors
column_rw, ss                          765 s (5e-4)            630 s                   0 errors in both
march_cosim, tt                        300 s (5e-4)            265 s (248 s at ss)     0 errors in all three
sense_amp, tt, 4 samples               2.56 s a sample         1.75 s a sample         0 errors, split 99.74 and 99.80 mV
array, ss (two runs)                   244 s (1e-4)            196 s                   row 15 t90 1.404 and 1.360 ns
macro, tt                              117 s (5e-4)            107 s                   0 errors in both
column_model, ss, trap in Hold deck    224 s (1e-4)            148 s                   t90 6.703 and 7.038 ns, agreement 1.74 and 6.41 %
=====================================  ======================  ======================  =========================================

CPU is user plus system time from /usr/bin/time, extraction included. The frame, column_rw, march_cosim and sense_amp benches now use trap at 5e-4, because their figures are error counts and the frame's energy, which moved by 0.3 % at tt and by at most 0.8 % at the other corners. The array and the column's Hold edge stay on gear at 1e-4, because trap moved their edge times by 3 % and 5 %, and the macro keeps gear because trap saved only 9 %. Looser settings failed:

- Trap at reltol 1e-3 stopped the frame at ss with a timestep too small on the a0 edge at 26.4 ns.
- Trap at reltol 1e-3 gave column_rw 9 errors at ss. The q outputs of the later reads stood at 0.90 to 0.97 V at their sample time against 0.972 V, where 5e-4 read them above it.

The first clean-clone CI run after this change (0678186) ended SIGNOFF FAIL on signoff/periphery.toml. The decoder, col_io and bank_select runs at tt had not finished within their time-outs of 2, 1 and 2 minutes, while other work shared the machine (load average about 6 on 8 cores), so the tile configuration was never run. Their CPU is 90, 55 and 110 s, and a time-out counts wall time, so it tripped on load, not on the design. Every bench's time-out is now about three times its CPU time, and the CPU budgets stay recorded here and in signoff/pending.

The next clean-clone run, of f1baaf7, exited 0 after 45 min 24 s of wall time and 9,388 s of user plus 115 s of system CPU (2.64 CPU-hours), inside the 3 CPU-hours, with tile, array, macro and column SIGNOFF PASS and periphery OPEN on its listed row. Other work shared the machine for the whole run (load average 6 to 13 on 8 cores), which raised each run's CPU as well as its wall time. The frames took 1,003 to 1,088 s of ngspice time each, against 541 to 587 s with fewer runs beside them, for the same 5,072 time points at tt. The wall time was over the 40 minutes, for two reasons besides the load:

- The unit tests took 4.5 minutes on one core before the sign-off started.
- array, macro and periphery ran one after the other before the tile, about 14 minutes in all, while the tile's frames are the longest runs.

`make test` now runs the unit tests, the column and the other configurations beside the tile's sign-off, each of the others on two cores (OWN_CORES), and prints their reports at the end. A failure in any of them fails the target, which we checked with a stand-in signoff that fails one configuration at a time. The latch-check tests share their project copies within a module, which saves two layout builds.

CI on a slower host
-------------------
The clean-clone CI run of 1089530 (empty HOME, CI=true, read-only copy of the shared folder) ended SIGNOFF FAIL on time-outs alone. standby at ff passed its 10 minutes, column_rw at ss its 20 and column_model at ss its 8, while every figure that was made held its row. That host runs the benches about 1.5 times slower than the one their minutes were timed on. Alone on it, standby at ff took 260 s (142 s in the run of 0e02c90), column_model at ss 311 s (244 s) and column_rw at ss 900 s (630 s). patience = 2 now doubles every time-out of the tile, column and array configurations, and no limit or bench changed.

The next clean-clone run, of fa14b7e, exited 0 in 44 min 15 s with 16,883 s of user and 162 s of system CPU (4.74 CPU-hours) on 8 cores. tile, array, macro and column ended SIGNOFF PASS, periphery and column_layout OPEN on their listed rows, and the 180 unit tests passed. That is over the budget of 40 minutes and 3 CPU-hours, which signoff/pending lists. ngspice analysis time a run in that run, with the other runs beside it:

====================================  ==============================================
Bench                                 Analysis time (s)
====================================  ==============================================
frame, tt, ss, ff, sf, fs             1448, 1456, 1358, 1440, 1446
hold, tt, ss, ff, sf, fs              100, 94, 104, 109, 111
model, tt, ss, ff, sf, fs             231, 197, 235, 250, 223 (cpu_s 241, 238, 226, 247, 256)
peak, tt                              229
standby, ff                           296
march_cosim, tt, ss                   401, 340
column_rw, ss                         1466
column_model, ss                      477 (cpu_s 430)
array, tt, ss, ff, ss at 1.0 V 0 C    383, 372, 388, 359
macro, tt, ss, ff                     261, 296, 201
bank_select, decoder, col_io, tt      121, 105, 65
hold_stage, tt                        22
sense_amp, 200 samples                598 in all
bist_flow, bist_flow_column           cpu_s 213, 244
====================================  ==============================================

Column benches outside CI
-------------------------
signoff/column_long.toml includes signoff/column.toml and adds the column's benches that CI cannot afford. The Makefile's signoff loop leaves it out, and `make column` runs each of them once at its own corners with ``signoff sim signoff/column_long.toml BENCH --corner CORNER -j 1``, after the runs of column_rw and column_model that it already made. The decks are generated by benches/column_program.py into benches/lib, and each starts under uic with its latches set by .ic, because the column's operating point does not converge (section The 64-row column on transistors).

==============  =======  ===================================================================================
Bench           Corners  What it runs
==============  =======  ===================================================================================
column_frame    tt       the tile's frame pair on 64 rows: sub-frame A loaded, the four Hold pins high for 1 us, low, reads of rows 0, 31, 32 and 63, the VCOM ramp, then the inverse in sub-frame B with the reads in the opposite order (136 cycles, 5.04 us)
column_rolling  tt, ss   the checkerboard displayed on all four banks, hold0 low, rows 0 and 15 of bank 0 written with the inverse, hold0 high again, while hold1 to hold3 stay high
column_peak     tt       the column and a star column (benches/lib/column_star.sp) side by side, all ones, the four Hold pins of each tied to one edge
column_standby  ff       all ones and all zeros, Hold low then high, pins at rest, two windows late in each state
==============  =======  ===================================================================================

The rows and their limits:

=========================  =================================  ==============  =======
Row                        Figure                             Limit           Corners
=========================  =================================  ==============  =======
column_frame_errors        column_frame.frame_errors          0               tt
column_frame_energy        column_frame.energy_pj             300 pJ          tt
column_frame_energy_aim    column_frame.energy_pj             240 pJ, stretch tt
column_rolling_errors      column_rolling.rolling_errors      0               tt, ss
column_rolling_deviation   column_rolling.rolling_worst_pct   10 % of VDD     tt, ss
column_peak_ratio          column_peak.column_peak_ratio_pct  35 %            tt
column_standby             column_standby.standby_worst_ua    4 uA            ff
column_standby_aim         column_standby.standby_worst_ua    3 uA, stretch   ff
=========================  =================================  ==============  =======

Frame pair
~~~~~~~~~~
The column's frame writes samples.txt in the tile frame's format, and benches/column_frame_check.py turns it into figures. It counts an electrode error for each of the 2,048 electrodes that is more than 0.1 VDD off its level 1 ns before Hold falls, and a read error for each of the 128 bits read, and it prints no figure unless every latch shows |v(q) - v(qb)| > 0.9 VDD 1 ns before Hold rises. Every read expects the inverse of the word read before it. The energy is split into six windows (load, display and ramp of each sub-frame, the read cycles left out) and into the column's VDD and the pin drivers' supply, each from a charge integrator in the deck. The frame also prints the lowest and highest electrode voltage during the two VCOM ramps.

The deck uses the tile frame's settings, ``.options klu reltol=5e-4 method=trap`` and ``.tran 1n END 0 20n uic``. Before the full run, a copy of the deck cut at 140 ns (the start and six writes, no samples) was timed at tt with two methods:

=======================  ========  ====================  ==========================
Setting                  CPU       Accepted time points  Newton iterations
=======================  ========  ====================  ==========================
reltol 5e-4, trap        410 s     715 (126 rejected)    3,829
reltol 5e-4, gear        520 s     944 (263 rejected)    5,022
=======================  ========  ====================  ==========================

With trap the cut copy spent 376 s in the transient, about 54 s a cycle with the uic start counted as one. The 136 cycles of the pair then take about 7,300 s, and the displays, ramps and measures a few hundred seconds more, so about 2.1 hours of CPU were predicted. reltol 1e-3 was not tried, because it stopped the extracted tile with a timestep too small. The full run was started with ``nohup /usr/bin/time -v signoff sim signoff/column_long.toml column_frame --corner tt -j 1 --out build/col_frame_tt`` beside the other runs below. It was still in its transient after 7,900 s of CPU, about 4 % over the prediction, and then stopped without a figure, because its process ended with the session that had started it (its log ends inside the transient, with no error from ngspice). A new run needs about 2.2 hours of CPU on a core of its own, which did not fit in the time left, so signoff/pending keeps column_frame_pair. The run must be started from a shell that outlives it.

Rolling update and peak
~~~~~~~~~~~~~~~~~~~~~~~
The rolling update checks every latch against the checkerboard 1 ns before hold0 falls (at 40 ns), and takes the worst deviation of each electrode of banks 1 to 3 from its level in either direction between 40 and 140 ns. hold0 rises again at 120 ns. At 139 ns every latch of the column must hold its expected bit (the inverse in rows 0 and 15, the checkerboard elsewhere) and every electrode of bank 0 must be within 0.1 VDD of it. Row 15 is the row beside bank 1, and both writes swing the upper bit lines that bank 1 shares.

The star column is generated from ip/pixel_column.sp, with every bank's hold_chain replaced by 16 stages fed from the bank's Hold pin. Each stage output is loaded as in the tile's star (benches/lib/tile_star.sp), by an input inverter and 0.8 fF of wire. Each column has its own VDD source, pin buffers and LC loads, and both start from all ones by .ic. The peak bench also prints each column's mean supply current over the 0.45 ns before the edge, to show that the uic start has settled.

Runs
~~~~
Every run below is ``/usr/bin/time -v signoff sim signoff/column_long.toml BENCH --corner CORNER -j 1 --out build/FOLDER``, on the drawn leaves extracted with capacitance only under the schematic column level (signoff labels these rows "schematic", because the deck also holds the kit's pin buffers). CPU is user plus system time of the whole command, extraction of the leaves included, with two other simulations of ours and those of other worktrees sharing the machine.

==============  ======  =================================================================  ======  ========
Bench           Corner  Figures                                                            Met     CPU
==============  ======  =================================================================  ======  ========
column_peak     tt      column_peak_ratio_pct 26.15 % (chain 3,546 uA, star 13,561 uA)     yes     365 s
column_rolling  tt      rolling_worst_mv 4.47 (0.37 % of VDD), rolling_errors 0            yes     485 s
column_rolling  ss      rolling_worst_mv 3.74 (0.35 % of VDD), rolling_errors 0            yes     451 s
column_standby  ff      no figure, stopped by hand in its first state (bit lines by .ic)   no      763 s
column_standby  ff      no figure, stopped by hand in its first state (precharge first)    no      224 s
column_standby  ff      no figure: both zeros windows failed (200 ns states, trap)         no      1,345 s
column_standby  ff      standby_worst_ua 2.905 printed, voided by signoff (see below)      no      1,431 s
column_standby  ff      standby_worst_ua 2.905 (all ones, Hold high), both rows judged     yes     1,361 s
==============  ======  =================================================================  ======  ========

The column's peak ratio is 1.6 points above the tile's hold_peak_ratio (24.5 % at tt on the drawn tile), close to it as expected, because each of the four chains spreads its 16 rows over the same time. Both columns drew 44 to 45 uA in the 0.45 ns before the edge, about 1 % of the chained peak, so the uic start had settled. In the rolling update no displayed electrode moved by more than 4.5 mV, and every latch of the column held its expected bit after the reload.

Standby at rest
~~~~~~~~~~~~~~~
The first column_standby at ff (20 us of uic settling a data state, section The 64-row column on transistors) gave no figure, and the next two runs, with 2 us states, were stopped by hand in their first state. To see why, copies of the generated ff deck were run in ngspice alone with every node written out over a late stretch of the first state (all ones, Hold low):

=====================================  ==========  ==========  ===========  ========  =====================================
Copy                                   Stretch     Points      Iterations   CPU       Seen
=====================================  ==========  ==========  ===========  ========  =====================================
bit lines at VDD by .ic, gear          60-100 ns   55          779          101 s     bit lines at 1.40 to 1.44 V, falling
precharge of each half first, gear     400-600 ns  533         17,097       1,706 s   steps of 0.63 to 5 ns, 2.37 uA drawn
as above, gear, itl4 = 60              400-600 ns  533         17,097       1,618 s   the same steps
as above, trap, itl4 = 60              400-600 ns  435         14,086       1,331 s   steps of 0.77 to 6.2 ns, 2.37 uA drawn
=====================================  ==========  ==========  ===========  ========  =====================================

Set to VDD by .ic alone, the floating bit lines were kicked above the rail by the uic start, about 80 to 120 mV at ff, and leaked back for microseconds. The bench now precharges each half once (pre_n low with a5 low, then with a5 high) before the pins rest, as after a cycle. The solver still does not stride at rest. It takes 25 to 30 Newton iterations a point, and its step runs up and is cut again between about 0.6 and 6 ns, while stack nodes in col_io that float at rest (dl_nm) drift by about 0.2 V over 200 ns. The supply current itself had settled, 2.377 uA at 400 ns and 2.371 uA at 600 ns in the ones state with Hold low, which is under the 3 uA aim, but a diagnostic copy gives no figure. At about 2.5 s of CPU a nanosecond, the four 2 us states would take about 5 hours, so the states are now 200 ns long, with windows at 100 to 150 and 150 to 200 ns that must agree within 5 %, and the deck uses trap.

The third run (build/col_standby_ff_3) went through both data runs, and the ones states settled: 2.569 then 2.466 uA with Hold low (4.2 % apart) and 2.903 then 2.905 uA with Hold high. The ones run took about 1,150 s of CPU for its 400 ns, and the zeros run 93 s. After the alterparam and reset between them, every avg of i(vsource_vdd) in the zeros run failed with "out of interval", while the latch voltages were measured as before, so the bench printed no figure. The windows are now read from a charge integrator in the deck (a B source into 1 F, as in the frame), whose node is saved like any other.

The fourth run (build/col_standby_ff_4) passed every latch check and every settling check, and printed standby_zeros_low_ua 2.059, standby_zeros_high_ua 2.158 and standby_worst_ua 2.905 uA. The ones figures, read from its log, are 2.468 uA with Hold low and 2.905 uA with Hold high, so the worst state is all ones with Hold high, as on the tile, and it is under the 3 uA aim. ngspice could not print standby_ones_low_ua and standby_ones_high_ua, because a vector first made after a tran belongs to that run's plot and is gone after the reset, and signoff voids a run with such an error. The generator now makes the four figure vectors before the first tran, where they live in the constant plot, as bad and worst already did. The corrected deck then ran at ff from main at 0e02c90 (``/usr/bin/time -v signoff sim signoff/column_long.toml column_standby --corner ff -j 1 --out build/column/column_standby-ff``), beside the clean-clone CI run of the same commit, in 1,361 s of user CPU. It printed 2.468 and 2.905 uA for all ones with Hold low and high, and 2.059 and 2.158 uA for all zeros, so both column_standby (4 uA) and column_standby_aim (3 uA) are met at 2.905 uA, on the extracted leaves. That is 2.84 nA a pixel, against the tile's 0.721 uA for 256 pixels (2.82 nA a pixel).

The clean-clone run of 0e02c90, the first with the new `make test`, exited 0 after 27 min 29 s of wall time and 9,875 s of user plus 128 s of system CPU (2.78 CPU-hours) on 8 cores, inside both budgets. The column's standby run above shared the machine with it. signoff/tile.toml, signoff/array.toml, signoff/macro.toml and signoff/column.toml ended SIGNOFF PASS, and signoff/periphery.toml and signoff/column_layout.toml ended OPEN on their listed rows. The unit tests (164) took 7.6 minutes beside the sign-off. ngspice time of the main benches in that run:

==========================  ===================================================
Bench                       ngspice analysis time
==========================  ===================================================
frame                       947 s at tt, 911 to 956 s at the other corners
column_rw (ss)              929 s
march_cosim                 276 s (tt), 267 s (ss)
column_model (ss)           244 s of CPU, and 217 s again for its planted fault
==========================  ===================================================

The clean-clone run of 2c4a18d, whose only change to a bench is a generator refactor with byte-identical decks, exited 0 after 25 min 27 s and 9,303 s of user plus 119 s of system CPU (2.62 CPU-hours), with the same verdicts and 164 unit tests passed. The frame at tt stays under its 18 minutes a corner with every other run beside it. The column still adds about 24 minutes of CPU against its 15, and the March element about 4.5 minutes against 2, which signoff/pending lists.
