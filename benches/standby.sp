standby: all ones and all zeros at both Hold levels, pins at rest

.include ../ip/pixel_tile.sp
.include lib/tile_harness.inc
.include lib/standby_stimulus.inc

.options klu
.tran 10n {standby_end} 0 1u

.control
run
.endc
.include lib/standby_samples.inc
.end
