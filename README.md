# PulsePixelTile

PulsePixelTile is a 16 x 16 pixel-memory tile for a liquid-crystal-on-silicon spatial light modulator, on IHP SG13G2 with sg13_lv devices and one 1.2 V core supply. Each pixel is a 9T cell, a 6T latch with a Hold-gated NOR electrode driver whose Hold PMOS is shared by four cells, driving a 5 fF liquid-crystal load. The hybrid control scheme of "1V, 1.13 um pixel pitch Liquid Crystal Driver with Charge-Balancing Scheme for SLM Applications" (section II-A) swaps the common electrode between VITO and VDD - VITO on the inverted sub-frame, so the pixel only swings 0 to VDD.

```
                 pre_n  we  d[15:0]             sae  q[15:0]
              +---------------------------------------------+
              |  col_io x16 (precharge, equaliser, write)    |
   a[3:0] --> +------------+--------------------+-----------+
   wl_en  --> | row_decoder| pixel_array        | hold_chain| <-- hold
              |            | 16 rows x 4 quads  | row 0 first|
              +------------+--------------------+-----------+
              |  sense_amp x16 (latch type, output latch)    |
              +---------------------------------------------+
                   e<r>_<c>: 256 electrodes, each 5 fF to VCOM
```

## Results

The datasheet (doc/datasheet.md) gives the pins, the cycle table, the operating conditions, the figures at every corner and the usage rules. The worst figure of each row below comes from one `signoff run signoff/tile.toml` (`make signoff`), in which every tile bench runs the drawn array extracted with capacitance only under the schematic periphery.

| Row | Worst figure | Limit | Source |
|---|---|---|---|
| function_typical, function_corners, write_read_50mhz | 0 errors at all five corners | 0 | extracted array |
| frame_energy | 41.77 pJ (tt) | 60 pJ | extracted array |
| hold_delay | 6.66 ns (ss) | 10 ns | extracted array |
| hold_peak_ratio | 25.8 % (tt) | 35 % | extracted array |
| standby_current | 0.749 uA (ff, 85 C) | 1 uA | extracted array |
| write_margin, read_snm | 326.6 mV, 133.6 mV (100 samples) | 120 mV, 80 mV | schematic pixel9t |
| write_margin_1v0 (stretch) | 279.6 mV | 120 mV | schematic pixel9t |
| model_hold_agreement | 1.53 % (sf) | 15 % | model against extracted array |
| model_mean_vlc (stretch) | 0.339 mV (ff) | 5 mV | model |
| bist_bench, bist_reset, bist_route | 0, 0, 0 | 0 | logic in Icarus, routed logic |
| bist_setup_slack, bist_hold_slack | 1.677 ns, 0.085 ns | 0 ns | routed logic |
| march_on_transistors (our own) | 0 errors (tt, ss) | 0 | logic in d_cosim, extracted array |

signoff/array.toml judges the array alone: DRC and LVS clean, and our own row on row 15's electrode (1.51 ns at ss against 2.5 ns). Four planted faults are listed in the configurations and each must fail its row: a wide pull-up (write_margin), the hold chain wired to the rows in reverse order (model_hold_agreement), an unmirrored bit-line via in the layout (LVS) and a down element of the March controller running up (bist_bench). The rows and parts still open, with their reasons, are listed in signoff/pending, which CI prints. The design notes (doc/design_notes.rst) give the sizing, the failures met on the way, the crossings and the run times.

The model and the self-test logic run in Icarus Verilog, which has every real-number feature the model uses, so Verilator is not needed.

## Commands

    make frame    # the frame pair at tt, printing its figures
    make layout   # the array GDS from layout/pixel_array.py, in build/gds
    make test     # the project's tests and signoff run on every configuration in signoff/
    make crossings  # hold, col_io, standby and margins at the three crossing cases, outside CI
    make cosim    # the self-test logic compiled for the d_cosim bench
    make plots    # the datasheet plots from the last signoff run, in a venv with matplotlib

The sign-off tool `signoff` is needed and is not part of this project. Only SIGNOFF PASS is signed off. The project also needs ngspice, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts (FLOW_HOME) and the IHP SG13G2 PDK (PDK_ROOT).
