# PulsePixelTile

PulsePixelTile is a 16 x 16 pixel-memory tile for a liquid-crystal-on-silicon spatial light modulator, on IHP SG13G2 with sg13_lv devices and one 1.2 V core supply. Each pixel is a 9T cell, a 6T latch with a Hold-gated NOR electrode driver whose Hold PMOS is shared by four cells, driving a 5 fF liquid-crystal load. The hybrid control scheme of "1V, 1.13 um pixel pitch Liquid Crystal Driver with Charge-Balancing Scheme for SLM Applications" (section II-A) swaps the common electrode between VITO and VDD - VITO on the inverted sub-frame, so the pixel only swings 0 to VDD.

The tile is a hard macro of 88.92 x 106.70 um with a LEF abstract. Every block is drawn from the PDK's parameterised cells by a short KLayout script, the electrode plates sit on a square 4.5 um pitch, and the leaves abut with no wiring between them.

```
              pre_n  we  d[15:0]  vdd vss          (top edge)
            +------------------------------------------+
            | col_ctrl + col_io x16, one a column, 11.51 um |
  a[3:0] -> +-----------+------------------+-----------+
  wl_en  -> | row_decoder| pixel_array      | hold_stage|
            | 10.72 um   | 16 x 16 plates   | x16, one  |
            | one driver | 4.5 um square    | a row,    |
            | a row      | 72 x 72 um       | 6.2 um    |
            +-----------+------------------+-----------+
            | sense_amp x16, one a column, 23.19 um     |
            +------------------------------------------+
              sae  q[15:0]  vdd vss  hold      (bottom edge)
              e<r>_<c>: 256 Metal5 plates, each 5 fF to VCOM
```

## Results

The datasheet (doc/datasheet.md) gives the pins, the macro and its pin placement, the cycle table, the operating conditions, the figures at every corner, the column and the usage rules. Every figure below comes from one run of `bash .ci/run` on a clean clone of commit 0e02c90, which runs `signoff run` on each configuration in signoff/ except signoff/column_long.toml. In the tile rows every leaf is drawn and extracted with capacitance only, and the tile level comes from its schematic ("extracted tile").

| Row | Worst figure | Limit | Source |
|---|---|---|---|
| function_typical, function_corners, write_read_50mhz | 0 errors at all five corners | 0 | extracted tile |
| frame_energy | 55.38 pJ (tt) | 60 pJ | extracted tile |
| hold_delay | 6.65 ns (ss) | 10 ns | extracted tile |
| hold_peak_ratio | 24.5 % (tt) | 35 % | extracted tile |
| standby_current | 0.721 uA (ff, 85 C) | 1 uA | extracted tile |
| write_margin, read_snm | 326.4 mV, 133.6 mV (100 samples) | 120 mV, 80 mV | schematic pixel9t |
| write_margin_1v0 (stretch) | 278.4 mV | 120 mV | schematic pixel9t |
| model_hold_agreement | 1.12 % (sf) | 15 % | model against the extracted tile |
| model_mean_vlc (stretch) | 0.339 mV (ff) | 5 mV | model |
| bist_bench, bist_reset, bist_route | 0, 0, 0 | 0 | logic in Icarus, routed logic |
| bist_setup_slack, bist_hold_slack | 1.500 ns, 0.079 ns | 0 ns | routed logic |
| march_on_transistors (our own) | 0 errors (tt, ss) | 0 | logic in d_cosim, extracted tile |
| bist_column_route, bist_column_setup_slack, bist_column_hold_slack (our own) | 0, 1.526 ns, 0.089 ns | 0, 0 ns | the column's routed logic |

The row model_read_delay (our own) came after that run. It holds the model's sae rise to q at or after the extracted sense amplifiers' slowest q, and `signoff sim signoff/tile.toml model` at each corner on commit a0f77fd gave 0.09 ps at worst (ss), against at least 0 ps (model against the extracted sense amplifiers).

Four more configurations judge the drawn blocks and the column, each with rows of our own:

| Configuration | Checks and rows | Worst figure | Limit |
|---|---|---|---|
| signoff/array.toml | DRC, LVS, row15_electrode_t90, array_read_1v0 (ss, 1.0 V, 0 C), bitline_coupling | 1.404 ns (ss), 0 errors, 4.15 % | 2.5 ns, 0 errors, 10 % |
| signoff/periphery.toml | DRC and LVS of every leaf, hold_stage_delay, decoder_wl_delay, decoder_other_wl, bank_select_wl_delay, col_io_write, col_io_precharge, sense_amp_split (100 samples, 1.08 V, 0 and 85 C) | 0.336 ns, 1.367 ns, 0, 1.624 ns (unmet, listed), 1.980 ns, 2.830 ns, 0 errors (each worst at ss) | 0.35 ns, 1.5 ns, 0, 1.5 ns, 2.5 ns, 4 ns, 0 errors |
| signoff/macro.toml | DRC, LVS of the whole macro against ip/pixel_tile.sp, LEF, macro_errors | 0 errors at tt, ss and ff | 0 errors |
| signoff/column.toml | column_rw_errors, column_row63_t90, column_model_agreement, at ss | 0, 6.703 ns, 1.74 % | 0, 10 ns, 15 % |
| signoff/column_layout.toml | DRC and LVS of the assembled column | 0 errors, match (no bench row yet, listed) | 0 errors, match |

In that run signoff/tile.toml, signoff/array.toml, signoff/macro.toml and signoff/column.toml ended SIGNOFF PASS, and signoff/periphery.toml and signoff/column_layout.toml ended OPEN on rows that signoff/pending lists (bank_select's word-line delay, and the drawn column's missing bench row). The run took 27 min 29 s of wall time and 2.78 CPU-hours on 8 cores, inside the budget of 40 minutes and 3 CPU-hours. On the slower host of the clean-clone run of fa14b7e the same CI took 44 min 15 s and 4.74 CPU-hours, over that budget, with every verdict the same, and signoff/pending lists it.

Seven planted faults are listed in the configurations, and each must fail its check: a wide pull-up (write_margin), the hold chain wired to the rows in reverse order (model_hold_agreement), an unmirrored bit-line via in the array (LVS), the column circuits stepped on the electrode pitch in the macro (LVS), a down element of the March controller running up (bist_bench), one of its data backgrounds repeating another (bist_bench), and every bank's Hold chain of the column wired from row 15 (column_model_agreement). The rows and parts still open, with their reasons, are listed in signoff/pending, which CI prints. The design notes (doc/design_notes.rst) give the sizing, the layout, the failures met on the way, the crossings and the run times.

The 64-row column (ip/pixel_column.sp) is built from the tile's drawn leaves and the new bank_select leaf, and is judged on its leaves, each extracted. Its assembled layout (layout/pixel_column.py) is DRC and LVS clean in signoff/column_layout.toml. `make column` runs its benches at the corners that CI leaves out, its March element through d_cosim, and the benches of signoff/column_long.toml (frame pair, rolling update, chained against star peak, standby), which CI cannot afford. Those runs, on the extracted leaves, gave 0 errors in the March element at ss, a chained against star peak of 26.2 % at tt, a rolling update within 4.5 mV at tt and 3.7 mV at ss, and 2.905 uA of standby at ff (design notes, "Column benches outside CI"). The frame pair has no figure yet, and the write and read on the assembled, extracted column fails on the lower strip's long lines, as signoff/pending lists.

The model and the self-test logic run in Icarus Verilog, which has every real-number feature the model uses, so Verilator is not needed.

## Commands

    make frame    # the frame pair at tt on the drawn tile, printing its figures
    make layout   # every leaf's GDS, the macro's GDS and its LEF, in build/gds and build/lef
    make test     # the project's tests and signoff run on every configuration in signoff/
    make crossings  # hold, col_io, standby and margins at the three crossing cases, outside CI
    make column   # the column's benches outside CI, in build/column (hours of CPU)
    make cosim    # the self-test logic and its tile and column testers, compiled for the d_cosim benches
    make plots    # the datasheet plots from the last signoff run, in a venv with matplotlib

The sign-off tool `signoff` is needed and is not part of this project. Only SIGNOFF PASS is signed off. The project also needs ngspice, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts (FLOW_HOME) and the IHP SG13G2 PDK (PDK_ROOT).
