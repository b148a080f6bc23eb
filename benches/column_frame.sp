Column frame pair: checkerboard on 64 rows, display, reads, VCOM swap, inverse, display, reads

.include ../ip/pixel_column.sp
.include lib/column_harness.inc
.include lib/column_frame_stimulus.inc
.include lib/column_frame_start.inc

* CHARGE INTEGRATORS
* v(charge_vdd) is the charge drawn from VDD, in coulombs.
bcharge_vdd 0 charge_vdd i=i(vsource_vdd)
ccharge_vdd charge_vdd 0 1
bcharge_vdrv 0 charge_vdrv i=i(vsource_vdrv)
ccharge_vdrv charge_vdrv 0 1
.ic v(charge_vdd)=0 v(charge_vdrv)=0

.options klu noinit reltol=5e-4 method=trap
.tran 1n {frame_end} 0 20n uic

.control
run
.endc
.include lib/column_frame_samples.inc
.end
