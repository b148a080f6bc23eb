standby: all ones and all zeros at both Hold levels, pins at rest

.include ../ip/pixel_tile.sp
.include lib/tile_harness.inc
.include lib/standby_stimulus.inc

* The control block sets data for each run, and .ic with the operating point loads it.
.param data=1
.options klu

.include lib/standby_control.inc
.end
