Design review
=============

The tile plan was reviewed before any design work by reviewers who read only the specification and the plan, and the first landing was reviewed again from its netlists, benches and runs (R12 to R18). Each finding below is a failing case, and the plan now carries its fix. No limit of the specification was eased. The last column names the test or run that covers the finding, and "open" where that test is not built yet, in which case signoff/pending lists it.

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
     - The charge was split by stage, both write paths now share one enable device, and the precharge, equaliser and off-at-rest PMOS are narrower. A control generator shared by the 16 columns would save about 5 pJ more, but it changes the ports of col_io and stays open in signoff/pending.
     - The col_io bench's control_we_high_fc (21.2 fC at tt) and frame_energy.
