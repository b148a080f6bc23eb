# PulsePixelTile datasheet

PulsePixelTile is a 16 x 16 pixel-memory tile for a liquid-crystal-on-silicon spatial light modulator, built from sg13_lv devices on IHP SG13G2 and run from one core supply. Each pixel stores one bit in a 6T latch and drives its electrode rail to rail through a NOR driver gated by its row's Hold line. The common electrode (VCOM) swaps between vito and VDD - vito on the inverted sub-frame, as in the hybrid control scheme of "1V, 1.13 um pixel pitch Liquid Crystal Driver with Charge-Balancing Scheme for SLM Applications" (section II-A), so the pixel only swings 0 to VDD while the liquid crystal sees the same magnitude with both signs. A March C- self-test controller, started by one tester pin, reads the array back through the sense amplifiers.

The figures below come from one run of `bash .ci/run` on a clean clone of commit 0e02c90, which runs `signoff run` on every configuration in signoff/. In every tile bench each leaf is drawn and extracted with capacitance only, and the tile level comes from its schematic ("extracted tile"). Each table says whether its figures come from the model, the schematic or the extracted layout. The run's table of values is build/signoff/tile/spec/values.csv, and its run folders hold the waveforms behind the plots, which `make plots` draws again. Its netlist column reads "schematic" for every tile row, because every tile deck also holds the PDK's pin buffers (sg13g2_buf_2), which are simulated from their SPICE netlist. The tables here name the source of each figure in full.

Every row of the specification is met on the drawn tile in that run. The rows of our own that are still open, and the parts of the column not built yet, are listed in signoff/pending.

## Block diagram

```
                 pre_n  we  d[15:0]             sae  q[15:0]
              +---------------------------------------------+
              | col_ctrl + col_io x16 (precharge, write)     |
   a[3:0] --> +------------+--------------------+-----------+
   wl_en  --> | row_decoder| pixel_array        | hold_chain| <-- hold
              | predecode, | 16 rows x 4 quads  | 16 stages,|
              | 16 WL      | quad = 4 x pixel9t | row 0     |
              | drivers    | + shared Hold PMOS | first     |
              +------------+--------------------+-----------+
              |  sense_amp x16 (latch type, output latch)    |
              +---------------------------------------------+
                   e<r>_<c>: 256 electrodes, each 5 fF to VCOM

   tester: clk rst_n bist_start --> pixel_tile_bist (March C- controller and test
   multiplexer) --> a d pre_n wl_en we sae hold;  q --> bist_done bist_fail
```

| Block | File | Contents |
|---|---|---|
| pixel9t | ip/pixel9t.sp | 6T latch and the electrode driver, el = NOR(holdb, qb) |
| pixel_quad | ip/pixel_quad.sp | four pixels sharing one Hold PMOS |
| pixel_array | ip/pixel_array.sp, layout/pixel_array.py | 16 rows of 4 quads |
| row_decoder | ip/row_decoder.sp, layout/row_decoder.py | two 2-to-4 predecoders and 16 word-line drivers |
| col_ctrl | ip/col_ctrl.sp, layout/col_ctrl.py | pre_n and we input pairs and the break-before-make control, shared by the 16 columns |
| col_io | ip/col_io.sp, layout/col_io.py | data latch, precharge, equaliser and write driver of one column |
| sense_amp | ip/sense_amp.sp, layout/sense_amp.py | latch-type sense amplifier with a static output latch |
| hold_stage, hold_chain | ip/hold_stage.sp, ip/hold_chain.sp, layout/hold_stage.py | one delay stage and row driver a row, chained from row 0 |
| pixel_tile | ip/pixel_tile.sp, layout/pixel_tile.py | the tile, and the macro assembled from the drawn leaves |
| pixel_tile_bist | rtl/ | March C- controller, test multiplexer |
| pixel_tile model | model/pixel_tile.sv | real-number model for system simulation |

## Macro

The tile is a hard macro of 88.92 x 106.70 um (9,488 um2), origin at its lower left corner. The array sits at x = 10.72 to 82.72 um and y = 23.19 to 95.19 um, with the row decoder on its left, one Hold stage a row on its right, the column circuits above it and the sense amplifiers below it. The column control generator sits above the row decoder, beside column 0, and drives pch_g, pch_gb and wen along Metal2 tracks through the 16 column cells. Every leaf is drawn by its own script (layout/*.py) and abuts its neighbours on the tracks of layout/primitives.py, and layout/pixel_tile.py adds only the pins and their short straps. `make layout` writes build/gds/pixel_tile.gds and the LEF abstract build/lef/pixel_tile.lef.

| Leaf | Script | Size (um) | Copies |
|---|---|---|---|
| pixel_array | layout/pixel_array.py | 72.00 x 72.00, plates 4.5 x 4.5 um | 1 |
| row_decoder | layout/row_decoder.py | 10.72 x 72.00 | 1 |
| hold_stage | layout/hold_stage.py | 6.20 x 4.50 | 16, one a row, chained by abutment |
| col_ctrl | layout/col_ctrl.py | 10.72 x 11.51 | 1 |
| col_io, col_io_gap | layout/col_io.py | 4.05 x 11.51, gap 1.80 x 11.51 | 16 and 4 |
| sense_amp, sense_amp_gap | layout/sense_amp.py | 4.05 x 23.19, gap 1.80 x 23.19 | 16 and 4 |

The pixel cell is 4.05 x 4.5 um, and every fourth column shares a 1.8 um strip with the quad's Hold PMOS and taps, so the plates repeat on a square 4.5 um pitch with a 0.3 um gap (87.1 % fill factor, 1,198 F2 a pixel). A vss Metal3 shield runs between the bit lines of neighbouring columns.

Pin placement, in macro coordinates (um). Every edge pin is a 0.2 um wide track, 0.5 um deep in the LEF.

| Pin | Edge | Metal | Position |
|---|---|---|---|
| a0, a1, a2, a3, wl_en | left | Metal2 | y = 26.34, 30.84, 53.34, 57.84, 62.34 |
| we, pre_n | left | Metal2 | y = 103.17, 103.62 |
| sae | left | Metal2 | y = 0.86 |
| d<c> | top | Metal3 | x = 13.43, 17.48, 23.33, 27.38 for c = 0 to 3, and 18 um further for each quad |
| q<c> | bottom | Metal3 | 1.505 um left of d<c> (q0 at x = 11.925) |
| hold | bottom | Metal3 | x = 87.02 |
| vdd | top and bottom | Metal3 | x = 20.27, 38.27, 56.27, 74.27 |
| vss | top and bottom | Metal3 | x = 19.02, 37.02, 55.02, 73.02 |
| e<r>_<c> | inside | Metal5 | plate from x = 10.87 + 4.5 c, y = 23.34 + 4.5 r, 4.2 x 4.2 um |

The LEF gives the size, each pin on its metal and the plates as Metal5 pins, and an obstruction over all other metal from Metal1 to Metal5, with a 0.3 um notch around each edge pin so that a router can reach it. signoff/macro.toml checks the LEF against the layout.

![The macro, layers up to Metal3](pixel_tile.png)

![Drawn array](pixel_array.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | core supply, 1.08 to 1.32 V |
| a[3:0] | in | row address |
| d[15:0] | in | write data, bit c to column c |
| we | in | write enable for the cycle |
| pre_n | in | low: bit lines precharged, write driver off |
| wl_en | in | high: addressed word line on |
| sae | in | rising edge: sense amplifiers latch, q held until the next rising edge |
| q[15:0] | out | read data |
| hold | in | high: every electrode shows its bit; low: every electrode at VSS (blanked) |
| e<r>_<c> | out | electrode of row r, column c, to the 5 fF liquid-crystal load |

The self-test logic (pixel_tile_bist) sits between the accelerator's controller and these pins.

| Pin | Direction | Function |
|---|---|---|
| clk | in | 200 MHz, four clocks a memory cycle |
| rst_n | in | asynchronous reset, active low |
| bist_start | in | tester start pin, synchronised; a rising edge after reset starts the test |
| bist_active | out | high while the test drives the tile pins |
| bist_done | out | high when the test has ended |
| bist_fail | out | high if any read differed or was unknown (sticky) |
| func_a, func_d, func_pre_n, func_wl_en, func_we, func_sae, func_hold | in | functional pins, passed to the tile while bist_active is low |
| a, d, pre_n, wl_en, we, sae, hold | out | tile pins |
| q | in | tile read data |

## Cycle and timing

A memory cycle is 20 ns (50 MHz), and every pin edge lies on a 5 ns grid. At rest pre_n is high and wl_en, we and sae are low, so the bit lines float. Hold changes only between cycles.

| Time in cycle | Event |
|---|---|
| 0 ns | a, d, we change, pre_n falls |
| 5 ns | pre_n rises, the column pulls bl or blb low when we is high |
| 10 ns | wl_en rises |
| 15 ns | wl_en falls, and on a read sae rises |
| 20 ns | sae falls, next cycle |

A read must sample q at least 4 ns after the sae rise, where the benches sample it, and q holds until the next sae rise. On the extracted sense amplifiers, with sae driven by sg13g2_buf_2 and each q loaded by an sg13g2_buf_2 input, the slowest q crosses VDD/2 up to 2.18 ns after the sae rise (ss, T_SENSE_NS in the model's table below). Each q is driven by a minimum inverter, so wiring on q delays it further. The self-test controller samples q at the edge that ends the cycle, 5 ns after the sae rise. The real-number model turns a read whose sae rise is not 5 ns after its wl_en rise, or a write with pre_n low under wl_en, into unknown data.

The hold chain delays each row's Hold after the one above it, which spreads the supply current of the electrodes over the chain.

| Path (extracted tile) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| hold pin to row 0 holdb, ns | 0.24 | 0.38 | 0.18 | 0.31 | 0.29 |
| each further row, ns | 0.194 | 0.334 | 0.149 | 0.235 | 0.244 |
| row 15 holdb to its slowest electrode at 0.9 VDD, ns | 0.82 | 1.26 | 0.61 | 0.88 | 1.06 |
| hold pin to row 15 electrode at 0.9 VDD, ns (hold_delay) | 3.97 | 6.65 | 3.02 | 4.72 | 5.02 |

These come from the hold bench of the run above, with every pixel holding a one. The word line follows wl_en by at most 1.367 ns at ss and 0.635 ns at ff on the drawn decoder and array (decoder_wl_delay in signoff/periphery.toml, same run). The plots below are the hold and peak benches at tt. With every stage fed from the hold pin the supply current peaks at 3.61 mA, and the chain spreads it to 0.89 mA (24.5 %). The two plots were drawn from an earlier run on the first array with the schematic periphery.

![Hold edge across the rows](hold_edge.png)

![Chained and star-fed supply current](peak_current.png)

## Operating conditions

| Parameter | Value |
|---|---|
| Core supply VDD | 1.08 to 1.32 V |
| Temperature | 0 to 85 C |
| Common electrode VCOM | vito = 2.4 V in the first sub-frame, VDD - vito in the inverted one |
| Liquid-crystal load | 5 fF from each electrode to VCOM |
| Input levels | static CMOS at VDD, edges on the 5 ns grid of the cycle |
| VCOM source | 50 ohm, ramped over at least 100 ns for its full swing of 2 vito - VDD |

## Results

Worst value of each row over its corners. The margins rows are judged on one pixel9t from its schematic, with 100 fixed-seed mismatch samples at tt, 1.08 V, 0 and 85 C. The self-test rows come from the logic in Icarus and from the stock OpenROAD flow, whose slow and fast Liberty corners time the routed logic. They come from the same run as the other rows.

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| function_typical, function_corners (frame errors) | 0 | 0 | 0 | 0 | 0 | 0 | extracted tile |
| write_read_50mhz (read errors) | 0 | 0 | 0 | 0 | 0 | 0 | extracted tile |
| frame_energy | at most 60 pJ | 55.38 pJ | | | | | extracted tile |
| hold_delay | at most 10 ns | 3.97 ns | 6.65 ns | 3.02 ns | 4.72 ns | 5.02 ns | extracted tile |
| hold_peak_ratio | at most 35 % | 24.5 % | | | | | extracted tile |
| standby_current (85 C) | at most 1 uA | | | 0.721 uA | | | extracted tile |
| write_margin, worst of 100 samples | at least 120 mV | 326.4 mV | | | | | schematic pixel9t |
| read_snm, worst of 100 samples | at least 80 mV | 133.6 mV | | | | | schematic pixel9t |
| write_margin_1v0 (stretch) | at least 120 mV | 278.4 mV | | | | | schematic pixel9t |
| model_hold_agreement | at most 15 % | 0.61 % | 0.95 % | 0.93 % | 1.12 % | 0.82 % | model against extracted tile |
| model_mean_vlc (stretch) | at most 5 mV | 0.300 mV | 0.270 mV | 0.339 mV | 0.270 mV | 0.270 mV | model |
| march_on_transistors (our own row) | 0 errors | 0 | 0 | | | | logic in d_cosim, extracted tile |
| bist_bench (failed checks) | 0 | 0 | | | | | logic and model in Icarus |
| bist_reset (unknown outputs) | 0 | 0 | | | | | logic in Icarus |
| bist_route (violations) | 0 | 0 | | | | | routed logic |
| bist_setup_slack | at least 0 ns | 1.500 ns | | | | | routed logic, slow and fast Liberty |
| bist_hold_slack | at least 0 ns | 0.079 ns | | | | | routed logic, slow and fast Liberty |
| bist_column_route, bist_column_setup_slack, bist_column_hold_slack (our own rows) | 0, at least 0 ns | 0, 1.526 ns, 0.089 ns | | | | | column's routed logic, slow and fast Liberty |

The frame energy is 43.95 pJ at ss, 71.29 pJ at ff, 44.65 pJ at sf and 43.99 pJ at fs in the same run, and the driver supply of the benches adds 7.05 pJ at tt. The column control is one generator shared by the 16 columns, which took the figure at tt from 99.62 pJ to 55.22 pJ (design notes, "Frame energy of the drawn tile"). The frame bench now integrates with the trapezoidal method, which reads 55.38 pJ for the same circuit (design notes, "CI run time with trapezoidal integration"). The drawn blocks are judged alone in signoff/array.toml (row 15's electrode 0.89, 1.40 and 0.68 ns after its holdb edge at tt, ss and ff, 0 read errors at ss, 1.0 V, 0 C, and 4.15 % worst bit-line coupling between columns), in signoff/periphery.toml (every leaf clean in DRC and LVS and its own row met at tt, ss and ff, except bank_select's word-line delay of 1.624 ns at ss against 1.5 ns, which is listed in signoff/pending) and in signoff/macro.toml (the macro clean in DRC and LVS, its LEF checked, and rows 0 and 15 written and read back with 0 errors at tt, ss and ff), array and macro SIGNOFF PASS and periphery OPEN in the same run.

The margins plot below was drawn from an earlier run of the same pixel schematic with 1 mV sweep steps.

![Cell margins over the mismatch samples](margins.png)

## Standby and energy

Standby current is the average VDD current with clocks stopped and pins at rest, after the bit lines settle, in each of the four states. The ff figures come from the standby bench of the run above and the tt figures from `signoff sim signoff/tile.toml standby --corner tt` on the drawn tile before the column control was shared (each column then had its own), both on the extracted tile.

| State | ff, 1.32 V, 85 C | tt, 1.2 V, 25 C |
|---|---|---|
| all ones, Hold low | 0.588 uA | 9.6 nA |
| all ones, Hold high | 0.721 uA | 12.1 nA |
| all zeros, Hold low | 0.477 uA | 8.6 nA |
| all zeros, Hold high | 0.536 uA | 10.1 nA |

A frame pair with 1 us displays takes 55.38 pJ from VDD at tt on the drawn tile, read cycles excluded, against the 60 pJ of the specification. A longer display adds VDD x I_standby for its time, 14.6 pJ per ms at tt with Hold high, so a pair with two 1 ms displays takes about 85 pJ at tt on the drawn tile. At ff and 85 C the same term is about 1 nJ per ms of display.

## Real-number model

The model (model/pixel_tile.sv) has the tile's digital pins and one real voltage for each electrode, index 16 x row + column, and runs in Icarus Verilog 13 (`iverilog -g2012`). Every latch powers up unknown. It writes and reads rows on the cycle table above, puts a read's word on q T_SENSE_NS after the sae rise with q unknown until then, delays row r's Hold by T_FIRST_NS + r x T_STAGE_NS on the rising pin and by T_FIRST_FALL_NS + r x T_STAGE_FALL_NS on the falling pin, moves each electrode exponentially towards its level with TAU_EL_NS on a rise and TAU_FALL_NS on a fall, and holds it one driver resistance away from its rail by the leakage current. Pin timing off the table gives unknown data.

The model bench fits the parameters at each corner from block simulations of the drawn leaves, extracted: a hold_stage pair loaded by pixel rows, the quads with their liquid-crystal loads, the leakage of the standby states, and the 16 sense amplifiers on one sae line with sg13g2_buf_2 driving sae and an sg13g2_buf_2 input on each q. It compares the model's last-row Hold delay on both edges with the whole extracted tile, and the model's read with the sense amplifiers, at the same corner. The table comes from `signoff sim signoff/tile.toml model --corner CORNER -j 1` at each corner on commit a0f77fd, whose Hold figures on both edges are those of the CI run above to the digits given here.

| Parameter or figure | Unit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| T_FIRST_NS | ns | 0.239 | 0.377 | 0.182 | 0.313 | 0.288 |
| T_STAGE_NS | ns | 0.193 | 0.331 | 0.148 | 0.231 | 0.242 |
| TAU_EL_NS | ns | 0.348 | 0.541 | 0.260 | 0.378 | 0.454 |
| T_FIRST_FALL_NS | ns | 0.455 | 0.721 | 0.359 | 0.513 | 0.581 |
| T_STAGE_FALL_NS | ns | 0.177 | 0.317 | 0.132 | 0.216 | 0.228 |
| TAU_FALL_NS | ns | 0.172 | 0.289 | 0.117 | 0.228 | 0.204 |
| T_SENSE_NS | ns | 1.336 | 2.180 | 0.990 | 1.724 | 1.658 |
| model, hold pin rise to row 15 at 0.9 VDD | ns | 3.946 | 6.587 | 2.996 | 4.663 | 4.973 |
| extracted tile, the same | ns | 3.970 | 6.650 | 3.024 | 4.716 | 5.014 |
| agreement (model_hold_agreement) | % | 0.61 | 0.95 | 0.93 | 1.12 | 0.82 |
| model, hold pin fall to row 15 at 0.1 VDD | ns | 3.506 | 6.141 | 2.612 | 4.289 | 4.474 |
| extracted tile, the same | ns | 3.574 | 6.249 | 2.628 | 4.389 | 4.556 |
| agreement, printed only | % | 1.91 | 1.73 | 0.62 | 2.27 | 1.81 |
| extracted sense amplifiers, sae to the slowest q at VDD/2 | ns | 1.3354 | 2.1799 | 0.9890 | 1.7235 | 1.6571 |
| model, sae to q | ns | 1.336 | 2.180 | 0.990 | 1.724 | 1.658 |
| model_read_delay (our own row), model less transistors | ps | 0.58 | 0.09 | 0.95 | 0.51 | 0.93 |

T_SENSE_NS is the slowest q rounded up to the model's 1 ps step, so the model never shows a word sooner than the sense amplifiers with this driver and load. A heavier q load or a weaker sae driver makes the transistors slower than the fit. The module's parameter defaults are the tt fit.

With BANKS = 4 the model is the 64-row column: a[5:0], one Hold pin a bank, each bank's rows timed by their own 16-stage chain, and 1,024 electrodes. It keeps the tile's T_SENSE_NS, which leaves out the column's q multiplexer and its longer q lines. In the column's frame pair each bank is loaded and raised in turn, all four pins fall before VCOM moves, and each bank stays dark after the swap until its own reload. Its worst mean liquid-crystal voltage with 1 ms displays is 0.875 mV at tt (model, bank 3), against 0.300 mV for the tile in the same run. The droop of an electrode is under 21 uV at every corner of the first array's fits. The plot below is the model's frame pair with 1 ms displays at tt, drawn from an earlier run. Over such a pair every pixel's mean liquid-crystal voltage is 0.27 to 0.34 mV at tt, ff and fs, all of it from the blanked intervals and the VCOM ramps.

![Electrode and VCOM over a frame pair with 1 ms displays](model_frame.png)

## Self-test

The March C- controller (rtl/march_c_bist.sv) runs ⇕(w0); ⇑(r0,w1); ⇑(r1,w0); ⇓(r0,w1); ⇓(r1,w0); ⇕(r0) on the 16 words once for each of five data backgrounds. It is clocked at 200 MHz and makes the cycle table above with four clocks a cycle, every tile pin from a flip-flop. A rising edge on bist_start after reset starts it, through a two-flop synchroniser. It compares q 5 ns after each sae rise against the expected word, and an unknown q counts as a miss. A whole test takes 3,208 clocks (16.04 us) from the start pin edge to bist_done, with Hold held low.

| Background | Even rows | Odd rows |
|---|---|---|
| 0, solid | 0x0000 | 0x0000 |
| 1, checkerboard | 0x5555 | 0xAAAA |
| 2 | 0x3333 | 0xCCCC |
| 3 | 0x0F0F | 0xF0F0 |
| 4 | 0x00FF | 0xFF00 |

Every two bits of a word hold opposite values in at least one background, so a write that moves one bit while its neighbour in the word is written the other way is tried for every pair. The test covers these fault classes:

- stuck-at cells and stuck sense amplifier outputs;
- transition faults, either direction;
- coupling faults between words, idempotent and inversion;
- coupling faults between two bits of one word, idempotent (a rise or fall of one bit forcing the other to 0 or 1) and inversion;
- address decoder faults (one address reaching another row, an address bit stuck at 0 or 1);
- pin timing off the cycle table, which the model turns into unknown reads.

Its bench around the real-number model flags every injected fault: 37 of 37 on the tile (12 of them within one word), 16 of 16 with the 4-row setting of the transistor run, and 49 of 49 on the 64-row column (16 within one word). It also checks the controller's sequence against its own March C- reference. The same controller cut to the solid and checkerboard backgrounds missed 7 of the tile's 12 couplings within a word (design notes, "Couplings within a word"). One run of the first two elements over rows 0 to 3, driven by the controller itself through ngspice d_cosim, writes, reads and rewrites the extracted tile without error at tt and ss, and the bench's pin-timing check counts no error there. The logic routes in the stock OpenROAD flow with no violation, with 1.500 ns of setup slack and 0.079 ns of hold slack at the slow and fast corners with a 5 % derate.

The same RTL serves the 64-row column with ROWS = 64, ADDRESS_BITS = 6 and BANKS = 4. It then drives a[5:0], holds hold0 to hold3 low, and takes 12,808 clocks (64.04 us). Routed alone it has no violation, 1.526 ns of setup slack and 0.089 ns of hold slack.

## Column

The 64-row column (ip/pixel_column.sp, written by ip/write_pixel_column.py) is the tile's successor for real panel sizes. It stacks four banks of 16 rows, each with the tile's drawn pixel_array, row_decoder and its own 16-stage Hold chain, over one set of 16 bit-line pairs that is cut between rows 31 and 32. Banks 0 and 1 are served by a column strip (col_ctrl, 16 col_io and 16 sense_amp) at the top edge and banks 2 and 3 by a second strip at the bottom edge, so each bit line carries 32 cells. bank_select (ip/bank_select.sp, layout/bank_select.py) decodes a[5:4], passes wl_en and a[1:0] to the addressed bank only, gates each strip's d, we, pre_n and sae with a[5], and holds the q multiplexer's select from a[5] while sae is high, so q keeps the last read word until the next read. The column is judged on its drawn leaves, each extracted with capacitance only (signoff/column.toml). The assembled column (layout/pixel_column.py, 107.99 x 392.76 um) is DRC clean and matches ip/pixel_column.sp in signoff/column_layout.toml, and its rows are still judged on the leaves.

```
                 d[15:0]  q[15:0]  pre_n we sae
              +---------------------------------------------+
   a[5:0] --> | bank_select (decoder column and a data row)  |
   wl_en  --> +---------------------------------------------+
              | col_ctrl + col_io x16, sense_amp x16 (upper) |
              +------------+--------------------+-----------+
              | row_decoder| bank 0, rows 0-15  | chain 0   | <-- hold0
              | row_decoder| bank 1, rows 16-31 | chain 1   | <-- hold1
              |            | -- bit lines cut --|           |
              | row_decoder| bank 2, rows 32-47 | chain 2   | <-- hold2
              | row_decoder| bank 3, rows 48-63 | chain 3   | <-- hold3
              +------------+--------------------+-----------+
              | col_ctrl + col_io x16, sense_amp x16 (lower) |
              +---------------------------------------------+
```

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | core supply, 1.08 to 1.32 V |
| a[5:0] | in | row address; a[5:4] select the bank, a[5] the half |
| d[15:0], q[15:0] | in, out | write and read data, as in the tile |
| pre_n, wl_en, we, sae | in | as in the tile, on the tile's cycle table |
| hold0 to hold3 | in | Hold of banks 0 to 3 |
| e<r>_<c> | out | electrode of row r (0 to 63), column c |

Banked Hold. Each bank has its own chain and pin. With the four pins tied, every bank switches its rows in the same order as the tile, and row 63 reaches 0.9 VDD as late as row 15 does in the tile. Driven apart, the pins give the rolling update, where one bank is blanked and reloaded while the other three display. The rules are:

- A rolling update serves reloads within one VCOM polarity, such as the bit planes of a pulse-code sequence.
- All four Hold pins must be low for every VCOM ramp, as in the tile. A bank showing sub-frame A data under sub-frame B's VCOM would show the inverse image, so after each swap every bank stays dark until its own reload.
- Hold must stay low after power-up until each bank is loaded.

The column's figures below come from its leaves, each drawn and extracted with capacitance only, under the column's schematic ("extracted leaves"). The ss column is from the clean-clone CI run, and the other corners from `make column` on commit 9451402, whose column circuits are those of the CI run.

| Row (our own) | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| column_rw_errors | 0 | 0 | 0 | 0 | | | extracted leaves |
| column_row63_t90, four Hold pins tied | at most 10 ns | 4.01 ns | 6.70 ns | 3.05 ns | 4.76 ns | 5.07 ns | extracted leaves |
| column_model_agreement | at most 15 % | 1.56 % | 1.74 % | 1.73 % | 1.97 % | 1.84 % | model against extracted leaves |

Row 63 reaches 0.9 VDD within 1 % of the tile's row 15 at every corner, because each bank's chain starts from its own pin. The runs of `make column`'s long benches, each a separate `signoff sim` on the extracted leaves, gave the figures below. The design notes (sections "Column benches outside CI" and "Column March element through d_cosim") name each run by its command and run folder, with its CPU time. The runs were made before the merge that joined them to main, on the same column circuits.

| Row (our own) | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| column_peak_ratio, chained against star | at most 35 % | 26.2 % | tt | extracted leaves |
| column_rolling_deviation, banks 1 to 3 while rows 0 and 15 of bank 0 are reloaded | within 0.1 VDD | 4.47 mV, 3.74 mV | tt, ss | extracted leaves |
| column_standby (85 C), all ones with Hold high the worst of four states | at most 4 uA, aim 3 uA | 2.905 uA | ff | extracted leaves |
| column_march_on_transistors, rows 30 to 33 | 0 errors | 0 | ss | logic in d_cosim, extracted leaves |

The column's standby is 2.84 nA a pixel, as the tile's. The frame pair's energy has no figure yet, since its first run ended before the end of its transient. The plan's estimate for the frame pair at tt is about 290 pJ (0.28 pJ a pixel, against 0.22 pJ a pixel for the tile's 55.38 pJ), with the lower strip's lines gated by a[5]. The assembled column (layout/pixel_column.py, 107.99 x 392.76 um with two routing channels) is DRC clean and matches its schematic, but its lower strip's lines carry 66 to 146 fF of wiring against the plan's 50 fF, and the write and read bench on the whole extracted column gave 32 q errors and 1 latch error at ss, so the column is not yet usable as drawn. bank_select's wl_en path misses its own 1.5 ns at ss (1.624 ns extracted). signoff/pending lists all three.

## Usage rules

- Hold must stay low after power-up until the first sub-frame is loaded, because the latches come up in random states and every electrode would show them.
- VCOM may move only while the tile is blanked (Hold low, every electrode held at VSS by its Hold NMOS), and never faster than the 100 ns ramp of the benches for its full swing (36 V/us at vito = 2.4 V and VDD = 1.2 V). A step through 50 ohm into the 1.28 pF of the tile's loads kicks every electrode by about 2.8 V, past the rails, and puts 2 V across the driver's gate oxide, above its 1.65 V rating. With the 100 ns ramp the electrodes stayed within 1.6 mV of VSS at every corner.
- Blanking is not charge-balanced. The liquid crystal sees -vito while sub-frame A is blanked and vito - VDD while sub-frame B is blanked, so a frame pair leaves a mean voltage of about VDD x t_blank over the pair's length. The display time must therefore be long enough for the balance the application needs:

| Balance needed, mean liquid-crystal voltage | Shortest display, tile | Shortest display, 64-row column |
|---|---|---|
| 5 mV | 68 us | 194 us |
| 1 mV | 340 us | 972 us |
| 0.5 mV | 680 us | 1.94 ms |
| 0.34 mV | 1 ms | 2.86 ms |

  The table scales the model's worst figure with 1 ms displays inversely with the display time, which holds while the display is much longer than the time blanked in each sub-frame. For the tile that figure is 0.339 mV at ff. The column loads its banks in turn after each swap, so bank 3 stays dark for 64 write cycles, and its worst figure is 0.972 mV at ff (0.875 mV at tt and 0.788 mV at ss, sf and fs), from the model with four banks in the model bench of the same run.

- Writing a row while Hold is high updates its electrodes at once. This is allowed, but the benches do not use it.
- The self-test drives the tile pins and holds Hold low while bist_active is high, so the display is blanked for the whole test.
