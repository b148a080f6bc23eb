Column rolling update: bank 0 blanked and two of its rows reloaded while banks 1 to 3 display

.include ../ip/pixel_column.sp
.include lib/column_harness.inc
.include lib/column_rolling_stimulus.inc

.options klu noinit reltol=5e-4

.include lib/column_rolling_samples.inc
.end
