Column standby: all ones and all zeros at both Hold levels, pins at rest

.include ../ip/pixel_column.sp
.include lib/column_harness.inc
.include lib/column_standby_stimulus.inc

.options klu reltol=1e-3

.include lib/column_standby_samples.inc
.end
