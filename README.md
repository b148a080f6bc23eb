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

The figures below come from one `signoff run signoff/tile.toml` on this design (`make signoff`), in which every tile bench runs the drawn array extracted with capacitance only under the schematic periphery. The margins rows are judged on one pixel9t from its schematic, with 100 fixed-seed mismatch samples.

| Row | Figure | Limit | Source | Corners |
|---|---|---|---|---|
| function_typical | 0 frame errors | 0 | extracted array | tt |
| function_corners | 0 frame errors at every corner | 0 | extracted array | tt, ss, ff, sf, fs |
| write_read_50mhz | 0 read errors at every corner | 0 | extracted array | tt, ss, ff, sf, fs |
| frame_energy | 41.77 pJ (driver supply 7.05 pJ beside it) | 60 pJ | extracted array | tt |
| hold_delay | 6.66 ns at ss, worst of the five corners (3.93 ns at tt) | 10 ns | extracted array | tt, ss, ff, sf, fs |
| hold_peak_ratio | 25.8 % | 35 % | extracted array | tt |
| standby_current | 0.749 uA, all ones with Hold high | 1 uA | extracted array | ff |
| write_margin | 326.6 mV, worst of 100 samples (0 C) | at least 120 mV | schematic pixel9t | tt, 1.08 V, 0 and 85 C |
| read_snm | 133.6 mV, worst of 100 samples (85 C) | at least 80 mV | schematic pixel9t | tt, 1.08 V, 0 and 85 C |
| write_margin_1v0 (stretch) | 279.6 mV, worst of 100 samples (0 C) | at least 120 mV | schematic pixel9t | tt, 1.0 V, 0 and 85 C |

The array alone has its own configuration, signoff/array.toml, with DRC, LVS and one row of our own: rows 0 and 15 written with opposite words and read back without error, and row 15's slowest electrode at 0.9 VDD within 2.5 ns of its holdb edge. `signoff run signoff/array.toml` gives DRC 0 errors, an LVS match and 0.941 ns at tt, 1.506 ns at ss and 0.696 ns at ff on the extracted array. The pixel pitch is 5.04 x 4.02 um and the array measures 80.64 x 64.32 um (doc/pixel_quad.png shows one quad).

During the VCOM ramps every electrode stayed within 1.6 mV of VSS at every corner. The rows and parts still open, with their reasons, are listed in signoff/pending, which CI prints. The design notes give the crossings, the column charge, the leakage sweep and the run times.

## Commands

    make frame    # the frame pair at tt, printing its figures
    make layout   # the array GDS from layout/pixel_array.py, in build/gds
    make test     # the project's tests and signoff run on every configuration in signoff/
    make crossings  # hold, col_io, standby and margins at the three crossing cases, outside CI

The sign-off tool `signoff` is needed and is not part of this project. Only SIGNOFF PASS is signed off.
