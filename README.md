# PulsePixelTile

PulsePixelTile is a 16 x 16 pixel-memory tile for a liquid-crystal-on-silicon spatial light modulator, on IHP SG13G2 with sg13_lv devices and one 1.2 V core supply. Each pixel is a 9T cell, a 6T latch with a Hold-gated NOR electrode driver whose Hold PMOS is shared by four cells, driving a 5 fF liquid-crystal load. The hybrid control scheme of "1V, 1.13 um pixel pitch Liquid Crystal Driver with Charge-Balancing Scheme for SLM Applications" (section II-A) swaps the common electrode between VITO and VDD - VITO on the inverted sub-frame, so the pixel only swings 0 to VDD.

The tile is a hard macro of 88.92 x 127.03 um with a LEF abstract. Every block is drawn from the PDK's parameterised cells by a short KLayout script, the electrode plates sit on a square 4.5 um pitch, and the leaves abut with no wiring between them.

```
              pre_n  we  d[15:0]  vdd vss          (top edge)
            +------------------------------------------+
            | col_io x16, one a column, 31.84 um        |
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

The datasheet (doc/datasheet.md) gives the pins, the macro and its pin placement, the cycle table, the operating conditions, the figures at every corner and the usage rules. Every figure below comes from one run of `bash .ci/run` on a clean clone of commit e45c1d3, which runs `signoff run` on each configuration in signoff/. The commits after it change only signoff/pending and the documents. In the tile rows every leaf is drawn and extracted with capacitance only, and the tile level comes from its schematic ("extracted tile").

| Row | Worst figure | Limit | Source |
|---|---|---|---|
| function_typical, function_corners, write_read_50mhz | 0 errors at all five corners | 0 | extracted tile |
| frame_energy (unmet, listed in signoff/pending) | 99.62 pJ (tt) | 60 pJ | extracted tile |
| hold_delay | 6.65 ns (ss) | 10 ns | extracted tile |
| hold_peak_ratio | 24.5 % (tt) | 35 % | extracted tile |
| standby_current | 0.764 uA (ff, 85 C) | 1 uA | extracted tile |
| write_margin, read_snm | 326.4 mV, 133.6 mV (100 samples) | 120 mV, 80 mV | schematic pixel9t |
| write_margin_1v0 (stretch) | 278.4 mV | 120 mV | schematic pixel9t |
| model_hold_agreement (ss and sf listed in signoff/pending) | 0.91 % (ff); no figure at ss and sf | 15 % | model against the extracted tile |
| model_mean_vlc (stretch) | 0.339 mV (ff); no figure at ss and sf | 5 mV | model |
| bist_bench, bist_reset, bist_route | 0, 0, 0 | 0 | logic in Icarus, routed logic |
| bist_setup_slack, bist_hold_slack | 1.677 ns, 0.085 ns (1.500 ns, 0.079 ns with five backgrounds) | 0 ns | routed logic |
| march_on_transistors (our own) | 0 errors (tt, ss) | 0 | logic in d_cosim, extracted tile |

Three more configurations judge the drawn blocks, each with rows of our own:

| Configuration | Checks and rows | Worst figure | Limit |
|---|---|---|---|
| signoff/array.toml | DRC, LVS, row15_electrode_t90, array_read_1v0 (ss, 1.0 V, 0 C), bitline_coupling | 1.404 ns (ss), 0 errors, 4.15 % | 2.5 ns, 0 errors, 10 % |
| signoff/periphery.toml | DRC and LVS of every leaf, hold_stage_delay, decoder_wl_delay, decoder_other_wl, col_io_write, col_io_precharge, sense_amp_split (100 samples, 1.08 V, 0 and 85 C) | 0.336 ns, 1.367 ns, 0, 2.278 ns, 3.157 ns, 0 errors (each worst at ss) | 0.35 ns, 1.5 ns, 0, 2.5 ns, 4 ns, 0 errors |
| signoff/macro.toml | DRC, LVS of the whole macro against ip/pixel_tile.sp, LEF, macro_errors | 0 errors at tt, ss and ff | 0 errors |

In that run signoff/array.toml, signoff/macro.toml and signoff/periphery.toml ended SIGNOFF PASS. signoff/tile.toml failed on frame_energy, on model_hold_agreement, whose model bench did not finish its leakage fit at ss and sf, and on the hold_rows_reversed fault, which needs that row. All three are now listed in signoff/pending, so the tile stands OPEN and is not signed off.

Six planted faults are listed in the configurations, and each must fail its check: a wide pull-up (write_margin), the hold chain wired to the rows in reverse order (model_hold_agreement), an unmirrored bit-line via in the array (LVS), the column circuits stepped on the electrode pitch in the macro (LVS), a down element of the March controller running up (bist_bench), and one of its data backgrounds repeating another (bist_bench). The rows and parts still open, with their reasons, are listed in signoff/pending, which CI prints. The design notes (doc/design_notes.rst) give the sizing, the layout, the failures met on the way, the crossings and the run times.

The self-test controller now runs five data backgrounds, so it also finds couplings between two bits of one word, and takes ROWS = 64 with a[5:0] for the column. Its rows in the table above come from the whole run of e45c1d3, and the five-background figures in brackets from `signoff sim signoff/tile.toml bist_flow -j 2`. The bist and bist_reset rows stay at 0 with five backgrounds, and the column's logic routes with no violation and 1.526 ns and 0.089 ns of slack (datasheet, section Self-test).

The model and the self-test logic run in Icarus Verilog, which has every real-number feature the model uses, so Verilator is not needed.

## Commands

    make frame    # the frame pair at tt on the drawn tile, printing its figures
    make layout   # every leaf's GDS, the macro's GDS and its LEF, in build/gds and build/lef
    make test     # the project's tests and signoff run on every configuration in signoff/
    make crossings  # hold, col_io, standby and margins at the three crossing cases, outside CI
    make cosim    # the self-test logic compiled for the d_cosim bench
    make plots    # the datasheet plots from the last signoff run, in a venv with matplotlib

The sign-off tool `signoff` is needed and is not part of this project. Only SIGNOFF PASS is signed off. The project also needs ngspice, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts (FLOW_HOME) and the IHP SG13G2 PDK (PDK_ROOT).
