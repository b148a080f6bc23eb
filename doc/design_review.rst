Design review
=============

The tile plan was reviewed before any design work by reviewers who read only the specification and the plan, the first landing was reviewed again from its netlists, benches and runs (R12 to R18), the signed-off tile was reviewed from a clean clone (R19 to R23), and the plan for the macro and the column was reviewed from the plan, the notes and the netlists (R24 to R28). R29 to R31 were found after that review. Each finding below is a failing case, and the plan now carries its fix. No limit of the specification was eased. The last column names the test or run that covers the finding, and "open" where that test is not built yet, in which case signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The write driver conducted while pre_n was low, so every column write fought the precharge (0.3 to 1.2 pJ each, up to 720 pJ a frame pair), and the next row's data reached the bit lines while the last word line was still up at ss.
     - Serious
     - col_io drives a bit line only while we and pre_n are both high, through a break-before-make enable, and the word line is down by 16.5 ns at ss.
     - frame_energy and the function rows (frame bench). The col_io bench prints the VDD charge of a write cycle's precharge phase with we high beside the bit line's own recharge.
   * - R2
     - A 100 MHz controller puts pin edges on a 10 ns grid, so sae came either before any split or raced the next precharge, and the self-test bench on the model alone could not show it.
     - Serious
     - Every pin edge lies on a 5 ns grid (pre_n low 0 to 5 ns, wl_en 10 to 15 ns, sae at 15 ns), the controller runs at 200 MHz, the model marks off-table timing as unknown, and one March element runs on the transistor tile.
     - The frame bench, which runs the 5 ns cycle table, the model's timing flags in the bist bench, and the march_cosim bench, in which the controller's own pins write and read rows 0 to 3 of the extracted tile at tt and ss (row march_on_transistors).
   * - R3
     - At ff, 1.32 V, 85 C four NMOS and one PMOS per pixel sit off with VDD across them, about 0.83 uA for the array against its share of the 1 uA limit.
     - Serious
     - Bit lines float at rest, NMOS stay at minimum width and length, off PMOS are lengthened, wide periphery NMOS are stacked, and the sizes follow a leakage sweep at ff.
     - The leakage deck (figures in the design notes), the standby bench over all four data and Hold states, and standby_current.
   * - R4
     - A latch left metastable by an operating point passes a margin sweep as 1080 mV, mid-rail electrodes pass a 90 % threshold taken from their own final value, and a failed measure keeps the previous value.
     - Serious
     - Every bench proves its starting state (each latch holding its data with \|v(q) - v(qb)\| > 0.9 VDD) or prints no figure, t90 is taken at 0.9 VDD, and every measure that feeds a figure starts from a sentinel.
     - The state checks of the frame, standby, hold, margins and col_io benches, and the unset-latch test bug in tests/faults, which a test applies to a copy and which must leave the margins and hold benches without a figure.
   * - R5
     - The kit's slow timing corner is hot, while ss had been locked cold, so the Hold delay could pass in CI and reach 8.5 to 9.3 ns in the field.
     - Serious
     - ss is locked at 1.08 V, 85 C, sf and fs at 1.08 V, 0 C, and slow and cold, fast and hot at low supply, and fast and cold run outside CI as crossings.
     - hold_delay and function_corners at ss in every signoff run, and one run of ``make crossings`` (figures in the design notes).
   * - R6
     - Blanking is not charge-balanced: a pair leaves about VDD x t_blank, 190 mV with 1 us displays.
     - Minor
     - The model counts the blanked intervals, and the datasheet gives the shortest display for a given balance.
     - model_mean_vlc (stretch), 0.34 mV at worst with 1 ms displays, and the balance table of the datasheet.
   * - R7
     - A checkerboard under-reports the display-state driver leakage.
     - Minor
     - The standby bench runs all ones and all zeros at both Hold levels and reports the worst.
     - The standby bench.
   * - R8
     - A VCOM step through 50 ohm into 1.28 pF kicks every electrode 2.8 V, and the driver gate oxide sees 2 V against its 1.65 V rating.
     - Minor
     - Benches ramp VCOM over 100 ns while every electrode is held at VSS.
     - The frame bench prints the lowest and highest electrode voltage during the ramps.
   * - R9
     - Latch flips with access contention and pin-driven distribution nets were left out of the energy budget.
     - Minor
     - Every input is buffered inside the tile, and the budget is 47 pJ.
     - frame_energy, with the driver supply's energy printed beside it.
   * - R10
     - A 0.2 ns stage against a 1 ns flat-topped row current gives about 25 % peak ratio, and a lengthened pull-up can push it past 35 %.
     - Minor
     - The stage delay at tt is at least 0.11 times the electrode's 0.9 VDD time, and pull-up and chain are sized together.
     - hold_peak_ratio (peak bench).
   * - R11
     - About 3,000 PSP devices over 14k to 25k time points take 10 to 35 minutes a corner, against 8 in the plan.
     - Minor
     - The frame bench is timed at tt, saves only measured nodes, uses KLU, and no fault is aimed at it.
     - The CPU time of every bench at tt and CI's wall time, recorded with each landing.
   * - R12
     - At ff, 1.32 V, 85 C the tile drew 0.986 uA with all zeros and Hold high, 1.4 % under the limit, and the standby bench was stopped after 20 minutes.
     - Serious
     - M_PD0 and the latch pull-ups at L = 0.25 um. The bench sets its states by .ic in two short runs with a 1 us step cap and two settling windows that must agree within 5 %.
     - standby_current at ff (0.778 uA, all ones with Hold high), with the bench's CPU time recorded with each landing. hold_delay, hold_peak_ratio and the margins rows were run again after the change (design notes, Pixel sizes for standby).
   * - R13
     - The frame cost about 25 minutes of CPU a corner, and CI 2.6 CPU-hours.
     - Serious
     - reltol = 1e-3 and a 20 ns step cap in the frame deck, with the energy taken from charge integrators in the deck, which kept it within 0.25 % of the reltol = 1e-4 run.
     - The CPU time of each bench and of CI, recorded with each landing. The frame at tt took 8 min 11 s on the schematic.
   * - R14
     - Sub-frame B's first read expected the word of the read before it, so a stale sense amplifier passed.
     - Serious
     - Sub-frame B reads row 15 first, so every read expects the inverse of the word read before it.
     - write_read_50mhz, and a unit test of the bench generator that checks every pair of successive reads.
   * - R15
     - The first counted load flipped only the cells that came up the other way at power-up.
     - Minor
     - Every latch starts from .ic at the inverse of sub-frame A, so every cell flips in the first counted load.
     - frame_energy, and a unit test of the bench generator that compares the starting state with the first load.
   * - R16
     - The hold bench did not prove that its electrodes started at VSS, and VCOM stepped from 0 V to vito at t = 0 under uic, which lifted every electrode to about 1.5 V at ss.
     - Minor
     - VCOM and its source node start at vito by .ic. The bench prints no figure unless every row-15 electrode stays below 0.1 VDD before the edge and VCOM sits within 10 mV of its source.
     - hold_delay at every corner, and the raised-electrode test bug (tests/faults/raised_electrode.patch), which tests/test_raised_electrode.py applies to a copy and which must leave the hold bench without a figure.
   * - R17
     - hold_standby compared against the t = 0 point of a uic run, and col_io had measures that could pass by default.
     - Minor
     - hold_standby reads the supply at 19 ns and checks all 16 Hold lines from failing starting values. Every col_io measure starts from a sentinel, and the bench also checks the precharged level, the idle enable and the break-before-make gap.
     - The hold_standby bench at tt and the col_io bench at all five corners and the three crossings (design notes).
   * - R18
     - The column control charge of a write pulse (24.9 fC at tt) exceeded the bit line's own recharge.
     - Minor
     - The charge was split by stage, both write paths share one enable device, and the precharge, equaliser and off-at-rest PMOS are narrower. Once drawn, the column control moved into one generator (col_ctrl) shared by the 16 columns, and col_io shrank from 31.84 to 11.51 um with its control lines as Metal2 tracks across the row.
     - frame_energy on the drawn tile (59.85 pJ at tt against 60 pJ, from 99.62 pJ with a control block in every column) and the col_io bench's control_we_high_fc (33.8 fC at tt extracted against an aim of 12 fC, listed in signoff/pending as col_io_control_charge).
   * - R19
     - On a fresh clone `make frame` stopped with no array GDS, because the frame target did not build the layout that the tile benches simulate.
     - Serious
     - Every target that simulates a drawn block (frame, leakage, crossings and the signoff runs) builds the layout first, and `make layout` draws every leaf, the macro and its LEF.
     - tests/test_make_targets.py, which reads `make -n` of those targets for the layout step before the simulation, and a run of `make frame` on a fresh clone, given in the closing note of the landing.
   * - R20
     - An idempotent coupling between two bits of one word escapes the March C- test about a third of the time, because the solid and checkerboard backgrounds write both bits together, and the datasheet does not state the fault classes covered.
     - Serious
     - Five data backgrounds (solid, 0x5555, 0x3333, 0x0F0F, 0x00FF, each inverted on odd rows), so that every pair of bits of a word differs in some background, and the fault classes in the datasheet's self-test section. The same controller takes ROWS = 64 with a[5:0] for the column.
     - bist_bench, whose bench injects 12 couplings within a word on the tile and 16 on the column, all flagged (7 of the tile's 12 escape a two-background copy), and the background_repeated test bug.
   * - R21
     - The electrode plates were 5.04 x 4.02 um, so the modulator diffracts at different angles along rows and columns.
     - Serious
     - The pixel is redrawn on a square 4.5 um pitch with the same area (20.25 um2, 1198 F2), a 0.3 um plate gap and an 87.1 % fill factor.
     - The pitch printed by `make layout`, the LEF's SIZE, and signoff/array.toml (DRC, LVS and its three rows on the square-pitch array).
   * - R22
     - The periphery was schematic with estimated wire loads, so the tile could not be placed and its locked rows ran on an extracted array alone.
     - Serious
     - Every leaf is drawn by its own script and pitch-matched to the array, the macro is assembled by abutment with a LEF abstract, and every locked row runs with every leaf extracted.
     - signoff/periphery.toml (DRC, LVS and the four leaves' rows), signoff/macro.toml (DRC, LVS of the whole macro, the LEF check, macro_errors and the col_io_on_plate_pitch test bug), and signoff/tile.toml with a layout for every leaf.
   * - R23
     - The run's table of values called every tile row "schematic" while the README and datasheet said "extracted array".
     - Minor
     - The datasheet says what that column means, and names the source of each figure itself.
     - The datasheet's introduction.
   * - R24
     - The column's energy budget left out the long d, we and pre_n lines to the lower strip and the idle banks' predecode lines.
     - Serious
     - bank_select gates the lower strip's d, we, pre_n and sae with a[5] (and the upper strip's likewise), and gates a[1:0] and wl_en into the addressed bank only.
     - The bank_select bench's strip and idle-bank checks (signoff/periphery.toml). The column frame pair (column_frame in signoff/column_long.toml, run by `make column`) splits the energy by window and supply, but its first run ended with its session before the end of its transient, so it has no figure and signoff/pending lists it. The drawn column (signoff/column_layout.toml) puts 66 to 146 fF on the lower strip's lines against the plan's 50 fF, and its write and read fail on them (signoff/pending, column_layout:spec).
   * - R25
     - The extracted periphery, the sense amplifier's 200 mismatch runs and the macro's row would take CI to about 4 CPU-hours, over CI's two hours on a 2-core machine.
     - Serious
     - The frame is budgeted at 18 minutes of CPU a corner and CI at 3 CPU-hours and 40 minutes on 8 cores, summed over every configuration. The margins sweeps step in 4 mV in place of 1 mV. The frame and the other long error-count benches integrate with the trapezoidal method, and `make test` runs the unit tests and the other configurations beside the tile.
     - The clean-clone CI run of 0e02c90: 27 min 29 s and 2.78 CPU-hours on 8 cores, with the frame at 911 to 956 s of ngspice time a corner (trapezoidal integration) and the unit tests, the column and the other configurations run beside the tile. The column alone still takes about 24 minutes of CPU against its 15 (signoff/pending, column_ci_cpu_time).
   * - R26
     - The rolling update cannot span the VCOM swap, so every bank stays dark after the swap until its own reload, and the worst pixel's blanking imbalance is not cut by the banks.
     - Minor
     - The rolling update serves reloads within one VCOM polarity, and the model's mean-voltage figure runs the column's real bank order.
     - The model with four banks in the model bench's column frame pair (column_mean_vlc_mv, 0.875 mV at tt and 0.972 mV at ff against the tile's 0.300 and 0.339 mV, printed only, clean-clone CI run of f1baaf7), and the column's shortest displays in the datasheet's balance table.
   * - R27
     - With one sae for both strips and a q multiplexer switched by a[5] at the cycle start, a read of row 31 followed by a write to row 40 showed a random word 10 ns into the next cycle.
     - Minor
     - Only the addressed strip's sae fires, and the multiplexer's select is latched from a[5] while sae is high.
     - column_rw_errors in signoff/column.toml, whose bench reads row 31, writes row 40 and checks q 10 ns into that cycle (0 errors at ss on the extracted leaves).
   * - R28
     - With its predecoders below row 15, four decoders would be taller than four banks.
     - Minor
     - The drawn row_decoder is exactly 16 row pitches tall, one NAND2 and word-line driver a row, with the input inverters and both predecoders beside the drivers.
     - The macro's DRC and LVS, and a stack of two decoders bank over bank run once with the kit's DRC (design notes, row periphery leaves).
   * - R29
     - The model timed Hold's falling edge with the rising edge's fit, about 40 % late on that edge, so its blanked intervals and mean liquid-crystal voltage were off.
     - Minor
     - The model bench fits the falling edge on its own (first row, stage, electrode) at each corner, and the model uses it.
     - fall_error_pct beside hold_error_pct in the model bench, printed at every corner in CI: 1.91, 1.73, 0.62, 2.27 and 1.81 % at tt, ss, ff, sf and fs on the drawn tile (clean-clone CI run of f1baaf7). It gates nothing.
   * - R30
     - bl of column k + 1 ran beside blb of column k, 10.4 fF of 18 fF, so a read of ones failed at ss and 0 C from 1.04 V down.
     - Serious
     - A vss Metal3 shield between the bit lines of neighbouring columns (the strip's own supply straps where a strip lies between them).
     - The rows bitline_coupling (worst 4.15 % of a bit line, 57.6 % on the first array) and array_read_1v0 (the array bench at ss, 1.0 V, 0 C, 0 read errors; 22 on the first array) of signoff/array.toml.
   * - R31
     - The model showed a read's word on q 1 ns after sae, while the extracted sense amplifiers take up to 2.18 ns (ss).
     - Minor
     - T_SENSE_NS is fitted at each corner from the sense amplifiers.
     - model_read_delay, every corner.
