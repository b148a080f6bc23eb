standby: all ones and all zeros at both Hold levels, pins at rest

.include ../ip/pixel_tile.sp
.include lib/tile_harness.inc
.include lib/standby_stimulus.inc

* The control block sets data for each run, and .ic with the operating point loads it.
.param data=1

* The default reltol gives the same currents within 0.01 % as 1e-4, in half the time points.
.options klu reltol=1e-3

.include lib/standby_control.inc
.end
