Column peak supply current, chained Hold against every stage fed from its bank's pin

.include ../ip/pixel_column.sp
.include lib/column_star.sp
.include lib/column_peak_harness.inc
.include lib/column_peak_stimulus.inc

.options klu noinit reltol=5e-4

.include lib/column_peak_samples.inc
.end
