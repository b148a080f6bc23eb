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

Every figure below is from the schematic, with the estimated wire loads that the array then carried, and from the run named beside it. The drawn array is not yet simulated in these benches.

| Row | Figure | Limit | Source | Run |
|---|---|---|---|---|
| function_typical | 0 frame errors | 0 | schematic, tt | `signoff sim signoff/tile.toml frame --corner tt` |
| write_read_50mhz | 0 read errors | 0 | schematic, tt | same run |
| frame_energy | 39.27 pJ (driver supply 7.28 pJ beside it) | 60 pJ | schematic, tt | same run |
| hold_delay | 3.60 ns at tt, 6.20 ns at ss (worst of the five corners) | 10 ns | schematic, tt ss ff sf fs | `signoff sim signoff/tile.toml hold --corner tt` and `--corner ss,ff,sf,fs` |
| hold_peak_ratio | 18.3 % | 35 % | schematic, tt | `signoff sim signoff/tile.toml peak --corner tt` |
| standby_current | 0.986 uA | 1 uA | schematic, ff | `signoff sim signoff/tile.toml standby --corner ff` |
| write_margin | 265.6 mV, worst of 100 samples (0 C) | at least 120 mV | schematic, tt, 1.08 V, 0 and 85 C | `signoff sim signoff/tile.toml margins --corner tt --samples 100 --at vdd=1.08 --at temp=0,85` |
| read_snm | 152.0 mV, worst of 100 samples (85 C) | at least 80 mV | schematic, tt, 1.08 V, 0 and 85 C | same run |
| write_margin_1v0 (stretch) | 226.6 mV, worst of 100 samples (0 C) | at least 120 mV | schematic, tt, 1.0 V, 0 and 85 C | `signoff sim signoff/tile.toml margins --corner tt --samples 100 --at vdd=1.0 --at temp=0,85` |

In the same frame run, every electrode stayed within 0.6 mV of VSS during the VCOM ramps. `make test` runs every row at each of its corners. The rows still open, with their reasons, and the parts not built yet are listed in signoff/pending, which CI prints.

## Commands

    make frame    # the frame pair at tt, printing its figures
    make layout   # the array GDS from layout/pixel_array.py, in build/gds
    make test     # the project's tests and signoff run on every configuration in signoff/

The sign-off tool `signoff` is needed and is not part of this project. Only SIGNOFF PASS is signed off.
