Column Hold edge: the four Hold pins rise together, every latch at one, last row of each bank timed

.include ../ip/pixel_column.sp
.include lib/column_harness.inc
.include lib/column_hold_stimulus.inc
.include lib/column_ones.inc

.options klu noinit

.include lib/column_hold_samples.inc
.end
