Column standby: all ones and all zeros at both Hold levels, pins at rest

.include ../ip/pixel_column.sp
.include lib/column_harness.inc
.include lib/column_standby_stimulus.inc

* CHARGE INTEGRATOR
* v(charge_vdd) is the charge drawn from VDD, in coulombs. After the reset between the two data
* runs, avg of i(vsource_vdd) found no interval, while node voltages were measured as before.
bcharge_vdd 0 charge_vdd i=i(vsource_vdd)
ccharge_vdd charge_vdd 0 1
.ic v(charge_vdd)=0

* At rest Newton takes 25 to 30 iterations a step. trap took a fifth less CPU there than gear, and
* itl4 = 60 left the gear run's steps exactly as they were at the default of 10.
.options klu reltol=1e-3 method=trap itl4=60

.include lib/column_standby_samples.inc
.end
