macro check: rows 0 and 15 written with opposite words and read back on the whole tile

.include ../ip/pixel_tile.sp
.include lib/tile_harness.inc
.include lib/macro_stimulus.inc

.options klu reltol=5e-4
.tran 0.1n {macro_end} 0 1n

.control
run
.endc
.include lib/macro_samples.inc
.end
