frame pair: checkerboard, display, reads, VCOM swap, inverse, display, reads

.include ../ip/pixel_tile.sp
.include lib/tile_harness.inc
.include lib/frame_stimulus.inc
.include lib/frame_start.inc

* CHARGE INTEGRATORS
* v(charge_vdd) is the charge drawn from VDD, in coulombs.
bcharge_vdd 0 charge_vdd i=i(vsource_vdd)
ccharge_vdd charge_vdd 0 1
bcharge_vdrv 0 charge_vdrv i=i(vsource_vdrv)
ccharge_vdrv charge_vdrv 0 1
.save charge_vdd charge_vdrv

* At the default reltol of 1e-3 the extracted tile stopped at ss with a timestep too small,
* and 1e-4 took over 20 minutes a corner. 5e-4 read the energy within 0.8 % of 3e-4, but with
* the shared column control it stopped at sf on the a0 edge at 321.6 ns, and 4e-4 runs through.
.options klu reltol=4e-4
.tran 1n {frame_end} 0 20n uic

.control
run
.endc
.include lib/frame_samples.inc
.end
