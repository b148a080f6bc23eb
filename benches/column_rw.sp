Column write and read: rows 0, 31, 32 and 63 with opposite words, and a read of row 31 held through a write to row 40

.include ../ip/pixel_column.sp
.include lib/column_harness.inc
.include lib/column_rw_stimulus.inc
.include lib/column_ones.inc

* Trapezoidal integration took 18 % less CPU than the configuration's gear at ss, with 0 errors.
.options klu noinit reltol=5e-4 method=trap

.include lib/column_rw_samples.inc
.end
