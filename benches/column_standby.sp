Column standby: all ones and all zeros at both Hold levels, pins at rest

.include ../ip/pixel_column.sp
.include lib/column_harness.inc
.include lib/column_standby_stimulus.inc

* Newton needs 25 to 30 iterations a step at rest, so itl4 is raised from 10, which cut the step
* after every failed point. With trap the rest costs a fifth less CPU than with gear.
.options klu reltol=1e-3 method=trap itl4=60

.include lib/column_standby_samples.inc
.end
