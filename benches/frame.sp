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

* Trapezoidal integration at reltol 5e-4 runs every corner through, in 28 % less CPU than gear
* at 4e-4 at tt and with the energy within 0.8 %. Gear at 5e-4 stopped at sf on the a0 edge at
* 321.6 ns, and trap at 1e-3 stopped at ss on the a0 edge at 26.4 ns, both with a timestep too small.
.options klu reltol=5e-4 method=trap
.tran 1n {frame_end} 0 20n uic

.control
run
.endc
.include lib/frame_samples.inc
.end
