array bench: rows 0 and 15 written with ones and zeros and read back through the column periphery, then row 15's Hold edge

.include lib/tile_fixture.sp

* COLUMN AND HOLD FIXTURES
* Schematic periphery around the extracted array, as in the tile.
.include ../ip/col_ctrl.sp
.include ../ip/col_io.sp
.include ../ip/sense_amp.sp
.include ../ip/hold_stage.sp

* SUPPLIES
* The array supply is named vpwr, because a node named vdd at the end of the long array line is
* read as the parameter {vdd}.
vtile vpwr 0 {vdd}
vdrive drive 0 {vdd}
vcom_dac vcom_dac 0 {vito}
rcom vcom_dac vcom 50

* PIN DRIVERS
* Cycles of 20 ns: write ones to row 0 and zeros to row 15, read both, then write the opposite
* words and read both again. Hold of row 15 rises at 161 ns, after the last cycle.
vpre pre_src 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0 5n 0 5.1n {vdd} 20n {vdd} 20.1n 0 25n 0 25.1n {vdd}
+ 40n {vdd} 40.1n 0 45n 0 45.1n {vdd} 60n {vdd} 60.1n 0 65n 0 65.1n {vdd}
+ 80n {vdd} 80.1n 0 85n 0 85.1n {vdd} 100n {vdd} 100.1n 0 105n 0 105.1n {vdd}
+ 120n {vdd} 120.1n 0 125n 0 125.1n {vdd} 140n {vdd} 140.1n 0 145n 0 145.1n {vdd})
xbuf_pre pre_n pre_src drive 0 sg13g2_buf_2
vwe we_src 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0)
xbuf_we we we_src drive 0 sg13g2_buf_2
vd d_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 100n 0 100.1n {vdd})
xbuf_d d d_src drive 0 sg13g2_buf_2
vwl0 wl0_src 0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0
+ 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 130n 0 130.1n {vdd} 135n {vdd} 135.1n 0)
xbuf_wl0 wl0 wl0_src drive 0 sg13g2_buf_2
vwl15 wl15_src 0 pwl(0 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0
+ 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0 150n 0 150.1n {vdd} 155n {vdd} 155.1n 0)
xbuf_wl15 wl15 wl15_src drive 0 sg13g2_buf_2
xbuf_wl_idle wl_idle 0 drive 0 sg13g2_buf_2
vsae sae_src 0 pwl(0 0 55n 0 55.1n {vdd} 60n {vdd} 60.1n 0 75n 0 75.1n {vdd} 80n {vdd} 80.1n 0
+ 135n 0 135.1n {vdd} 140n {vdd} 140.1n 0 155n 0 155.1n {vdd} 160n {vdd} 160.1n 0)
xbuf_sae sae sae_src drive 0 sg13g2_buf_2
vhold hold_src 0 pwl(0 0 161n 0 161.1n {vdd})
xbuf_hold hold15 hold_src drive 0 sg13g2_buf_2
xbuf_hold_idle hold_idle 0 drive 0 sg13g2_buf_2

* HOLD DRIVERS
xhold0 hold_idle hout0 holdb0 vpwr 0 hold_stage
xhold1 hold_idle hout1 holdb1 vpwr 0 hold_stage
xhold2 hold_idle hout2 holdb2 vpwr 0 hold_stage
xhold3 hold_idle hout3 holdb3 vpwr 0 hold_stage
xhold4 hold_idle hout4 holdb4 vpwr 0 hold_stage
xhold5 hold_idle hout5 holdb5 vpwr 0 hold_stage
xhold6 hold_idle hout6 holdb6 vpwr 0 hold_stage
xhold7 hold_idle hout7 holdb7 vpwr 0 hold_stage
xhold8 hold_idle hout8 holdb8 vpwr 0 hold_stage
xhold9 hold_idle hout9 holdb9 vpwr 0 hold_stage
xhold10 hold_idle hout10 holdb10 vpwr 0 hold_stage
xhold11 hold_idle hout11 holdb11 vpwr 0 hold_stage
xhold12 hold_idle hout12 holdb12 vpwr 0 hold_stage
xhold13 hold_idle hout13 holdb13 vpwr 0 hold_stage
xhold14 hold_idle hout14 holdb14 vpwr 0 hold_stage
xhold15 hold15 hout15 holdb15 vpwr 0 hold_stage

* COLUMNS
xcontrol pre_n we pch_g pch_gb wen vpwr 0 col_ctrl
xcol0 bl0 blb0 pch_g pch_gb wen d vpwr 0 col_io
xsense0 bl0 blb0 sae q0 vpwr 0 sense_amp
xread0 q_out0 q0 drive 0 sg13g2_buf_2
xcol1 bl1 blb1 pch_g pch_gb wen d vpwr 0 col_io
xsense1 bl1 blb1 sae q1 vpwr 0 sense_amp
xread1 q_out1 q1 drive 0 sg13g2_buf_2
xcol2 bl2 blb2 pch_g pch_gb wen d vpwr 0 col_io
xsense2 bl2 blb2 sae q2 vpwr 0 sense_amp
xread2 q_out2 q2 drive 0 sg13g2_buf_2
xcol3 bl3 blb3 pch_g pch_gb wen d vpwr 0 col_io
xsense3 bl3 blb3 sae q3 vpwr 0 sense_amp
xread3 q_out3 q3 drive 0 sg13g2_buf_2
xcol4 bl4 blb4 pch_g pch_gb wen d vpwr 0 col_io
xsense4 bl4 blb4 sae q4 vpwr 0 sense_amp
xread4 q_out4 q4 drive 0 sg13g2_buf_2
xcol5 bl5 blb5 pch_g pch_gb wen d vpwr 0 col_io
xsense5 bl5 blb5 sae q5 vpwr 0 sense_amp
xread5 q_out5 q5 drive 0 sg13g2_buf_2
xcol6 bl6 blb6 pch_g pch_gb wen d vpwr 0 col_io
xsense6 bl6 blb6 sae q6 vpwr 0 sense_amp
xread6 q_out6 q6 drive 0 sg13g2_buf_2
xcol7 bl7 blb7 pch_g pch_gb wen d vpwr 0 col_io
xsense7 bl7 blb7 sae q7 vpwr 0 sense_amp
xread7 q_out7 q7 drive 0 sg13g2_buf_2
xcol8 bl8 blb8 pch_g pch_gb wen d vpwr 0 col_io
xsense8 bl8 blb8 sae q8 vpwr 0 sense_amp
xread8 q_out8 q8 drive 0 sg13g2_buf_2
xcol9 bl9 blb9 pch_g pch_gb wen d vpwr 0 col_io
xsense9 bl9 blb9 sae q9 vpwr 0 sense_amp
xread9 q_out9 q9 drive 0 sg13g2_buf_2
xcol10 bl10 blb10 pch_g pch_gb wen d vpwr 0 col_io
xsense10 bl10 blb10 sae q10 vpwr 0 sense_amp
xread10 q_out10 q10 drive 0 sg13g2_buf_2
xcol11 bl11 blb11 pch_g pch_gb wen d vpwr 0 col_io
xsense11 bl11 blb11 sae q11 vpwr 0 sense_amp
xread11 q_out11 q11 drive 0 sg13g2_buf_2
xcol12 bl12 blb12 pch_g pch_gb wen d vpwr 0 col_io
xsense12 bl12 blb12 sae q12 vpwr 0 sense_amp
xread12 q_out12 q12 drive 0 sg13g2_buf_2
xcol13 bl13 blb13 pch_g pch_gb wen d vpwr 0 col_io
xsense13 bl13 blb13 sae q13 vpwr 0 sense_amp
xread13 q_out13 q13 drive 0 sg13g2_buf_2
xcol14 bl14 blb14 pch_g pch_gb wen d vpwr 0 col_io
xsense14 bl14 blb14 sae q14 vpwr 0 sense_amp
xread14 q_out14 q14 drive 0 sg13g2_buf_2
xcol15 bl15 blb15 pch_g pch_gb wen d vpwr 0 col_io
xsense15 bl15 blb15 sae q15 vpwr 0 sense_amp
xread15 q_out15 q15 drive 0 sg13g2_buf_2

* ARRAY AND LIQUID-CRYSTAL LOADS
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3
+ blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl_idle wl_idle wl_idle
+ wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl15
+ holdb0 holdb1 holdb2 holdb3 holdb4 holdb5 holdb6 holdb7 holdb8 holdb9 holdb10 holdb11 holdb12
+ holdb13 holdb14 holdb15 e0_0 e0_1 e0_2 e0_3 e0_4 e0_5 e0_6 e0_7 e0_8 e0_9 e0_10 e0_11 e0_12 e0_13
+ e0_14 e0_15 e1_0 e1_1 e1_2 e1_3 e1_4 e1_5 e1_6 e1_7 e1_8 e1_9 e1_10 e1_11 e1_12 e1_13 e1_14 e1_15
+ e2_0 e2_1 e2_2 e2_3 e2_4 e2_5 e2_6 e2_7 e2_8 e2_9 e2_10 e2_11 e2_12 e2_13 e2_14 e2_15 e3_0 e3_1
+ e3_2 e3_3 e3_4 e3_5 e3_6 e3_7 e3_8 e3_9 e3_10 e3_11 e3_12 e3_13 e3_14 e3_15 e4_0 e4_1 e4_2 e4_3
+ e4_4 e4_5 e4_6 e4_7 e4_8 e4_9 e4_10 e4_11 e4_12 e4_13 e4_14 e4_15 e5_0 e5_1 e5_2 e5_3 e5_4 e5_5
+ e5_6 e5_7 e5_8 e5_9 e5_10 e5_11 e5_12 e5_13 e5_14 e5_15 e6_0 e6_1 e6_2 e6_3 e6_4 e6_5 e6_6 e6_7
+ e6_8 e6_9 e6_10 e6_11 e6_12 e6_13 e6_14 e6_15 e7_0 e7_1 e7_2 e7_3 e7_4 e7_5 e7_6 e7_7 e7_8 e7_9
+ e7_10 e7_11 e7_12 e7_13 e7_14 e7_15 e8_0 e8_1 e8_2 e8_3 e8_4 e8_5 e8_6 e8_7 e8_8 e8_9 e8_10 e8_11
+ e8_12 e8_13 e8_14 e8_15 e9_0 e9_1 e9_2 e9_3 e9_4 e9_5 e9_6 e9_7 e9_8 e9_9 e9_10 e9_11 e9_12 e9_13
+ e9_14 e9_15 e10_0 e10_1 e10_2 e10_3 e10_4 e10_5 e10_6 e10_7 e10_8 e10_9 e10_10 e10_11 e10_12
+ e10_13 e10_14 e10_15 e11_0 e11_1 e11_2 e11_3 e11_4 e11_5 e11_6 e11_7 e11_8 e11_9 e11_10 e11_11
+ e11_12 e11_13 e11_14 e11_15 e12_0 e12_1 e12_2 e12_3 e12_4 e12_5 e12_6 e12_7 e12_8 e12_9 e12_10
+ e12_11 e12_12 e12_13 e12_14 e12_15 e13_0 e13_1 e13_2 e13_3 e13_4 e13_5 e13_6 e13_7 e13_8 e13_9
+ e13_10 e13_11 e13_12 e13_13 e13_14 e13_15 e14_0 e14_1 e14_2 e14_3 e14_4 e14_5 e14_6 e14_7 e14_8
+ e14_9 e14_10 e14_11 e14_12 e14_13 e14_14 e14_15 e15_0 e15_1 e15_2 e15_3 e15_4 e15_5 e15_6 e15_7
+ e15_8 e15_9 e15_10 e15_11 e15_12 e15_13 e15_14 e15_15 vpwr 0 pixel_array
xlc e0_0 e0_1 e0_2 e0_3 e0_4 e0_5 e0_6 e0_7 e0_8 e0_9 e0_10 e0_11 e0_12 e0_13 e0_14 e0_15 e1_0 e1_1
+ e1_2 e1_3 e1_4 e1_5 e1_6 e1_7 e1_8 e1_9 e1_10 e1_11 e1_12 e1_13 e1_14 e1_15 e2_0 e2_1 e2_2 e2_3
+ e2_4 e2_5 e2_6 e2_7 e2_8 e2_9 e2_10 e2_11 e2_12 e2_13 e2_14 e2_15 e3_0 e3_1 e3_2 e3_3 e3_4 e3_5
+ e3_6 e3_7 e3_8 e3_9 e3_10 e3_11 e3_12 e3_13 e3_14 e3_15 e4_0 e4_1 e4_2 e4_3 e4_4 e4_5 e4_6 e4_7
+ e4_8 e4_9 e4_10 e4_11 e4_12 e4_13 e4_14 e4_15 e5_0 e5_1 e5_2 e5_3 e5_4 e5_5 e5_6 e5_7 e5_8 e5_9
+ e5_10 e5_11 e5_12 e5_13 e5_14 e5_15 e6_0 e6_1 e6_2 e6_3 e6_4 e6_5 e6_6 e6_7 e6_8 e6_9 e6_10 e6_11
+ e6_12 e6_13 e6_14 e6_15 e7_0 e7_1 e7_2 e7_3 e7_4 e7_5 e7_6 e7_7 e7_8 e7_9 e7_10 e7_11 e7_12 e7_13
+ e7_14 e7_15 e8_0 e8_1 e8_2 e8_3 e8_4 e8_5 e8_6 e8_7 e8_8 e8_9 e8_10 e8_11 e8_12 e8_13 e8_14 e8_15
+ e9_0 e9_1 e9_2 e9_3 e9_4 e9_5 e9_6 e9_7 e9_8 e9_9 e9_10 e9_11 e9_12 e9_13 e9_14 e9_15 e10_0 e10_1
+ e10_2 e10_3 e10_4 e10_5 e10_6 e10_7 e10_8 e10_9 e10_10 e10_11 e10_12 e10_13 e10_14 e10_15 e11_0
+ e11_1 e11_2 e11_3 e11_4 e11_5 e11_6 e11_7 e11_8 e11_9 e11_10 e11_11 e11_12 e11_13 e11_14 e11_15
+ e12_0 e12_1 e12_2 e12_3 e12_4 e12_5 e12_6 e12_7 e12_8 e12_9 e12_10 e12_11 e12_12 e12_13 e12_14
+ e12_15 e13_0 e13_1 e13_2 e13_3 e13_4 e13_5 e13_6 e13_7 e13_8 e13_9 e13_10 e13_11 e13_12 e13_13
+ e13_14 e13_15 e14_0 e14_1 e14_2 e14_3 e14_4 e14_5 e14_6 e14_7 e14_8 e14_9 e14_10 e14_11 e14_12
+ e14_13 e14_14 e14_15 e15_0 e15_1 e15_2 e15_3 e15_4 e15_5 e15_6 e15_7 e15_8 e15_9 e15_10 e15_11
+ e15_12 e15_13 e15_14 e15_15 vcom lc_loads

* STARTING STATE
* Rows 0 and 15 start opposite to the first words written, so every cell of both rows flips twice.
.ic v(xarray.xr0q0.xc0.q)=0 v(xarray.xr0q0.xc0.qb)={vdd}
.ic v(xarray.xr0q0.xc1.q)=0 v(xarray.xr0q0.xc1.qb)={vdd}
.ic v(xarray.xr0q0.xc2.q)=0 v(xarray.xr0q0.xc2.qb)={vdd}
.ic v(xarray.xr0q0.xc3.q)=0 v(xarray.xr0q0.xc3.qb)={vdd}
.ic v(xarray.xr0q1.xc0.q)=0 v(xarray.xr0q1.xc0.qb)={vdd}
.ic v(xarray.xr0q1.xc1.q)=0 v(xarray.xr0q1.xc1.qb)={vdd}
.ic v(xarray.xr0q1.xc2.q)=0 v(xarray.xr0q1.xc2.qb)={vdd}
.ic v(xarray.xr0q1.xc3.q)=0 v(xarray.xr0q1.xc3.qb)={vdd}
.ic v(xarray.xr0q2.xc0.q)=0 v(xarray.xr0q2.xc0.qb)={vdd}
.ic v(xarray.xr0q2.xc1.q)=0 v(xarray.xr0q2.xc1.qb)={vdd}
.ic v(xarray.xr0q2.xc2.q)=0 v(xarray.xr0q2.xc2.qb)={vdd}
.ic v(xarray.xr0q2.xc3.q)=0 v(xarray.xr0q2.xc3.qb)={vdd}
.ic v(xarray.xr0q3.xc0.q)=0 v(xarray.xr0q3.xc0.qb)={vdd}
.ic v(xarray.xr0q3.xc1.q)=0 v(xarray.xr0q3.xc1.qb)={vdd}
.ic v(xarray.xr0q3.xc2.q)=0 v(xarray.xr0q3.xc2.qb)={vdd}
.ic v(xarray.xr0q3.xc3.q)=0 v(xarray.xr0q3.xc3.qb)={vdd}
.ic v(xarray.xr15q0.xc0.q)={vdd} v(xarray.xr15q0.xc0.qb)=0
.ic v(xarray.xr15q0.xc1.q)={vdd} v(xarray.xr15q0.xc1.qb)=0
.ic v(xarray.xr15q0.xc2.q)={vdd} v(xarray.xr15q0.xc2.qb)=0
.ic v(xarray.xr15q0.xc3.q)={vdd} v(xarray.xr15q0.xc3.qb)=0
.ic v(xarray.xr15q1.xc0.q)={vdd} v(xarray.xr15q1.xc0.qb)=0
.ic v(xarray.xr15q1.xc1.q)={vdd} v(xarray.xr15q1.xc1.qb)=0
.ic v(xarray.xr15q1.xc2.q)={vdd} v(xarray.xr15q1.xc2.qb)=0
.ic v(xarray.xr15q1.xc3.q)={vdd} v(xarray.xr15q1.xc3.qb)=0
.ic v(xarray.xr15q2.xc0.q)={vdd} v(xarray.xr15q2.xc0.qb)=0
.ic v(xarray.xr15q2.xc1.q)={vdd} v(xarray.xr15q2.xc1.qb)=0
.ic v(xarray.xr15q2.xc2.q)={vdd} v(xarray.xr15q2.xc2.qb)=0
.ic v(xarray.xr15q2.xc3.q)={vdd} v(xarray.xr15q2.xc3.qb)=0
.ic v(xarray.xr15q3.xc0.q)={vdd} v(xarray.xr15q3.xc0.qb)=0
.ic v(xarray.xr15q3.xc1.q)={vdd} v(xarray.xr15q3.xc1.qb)=0
.ic v(xarray.xr15q3.xc2.q)={vdd} v(xarray.xr15q3.xc2.qb)=0
.ic v(xarray.xr15q3.xc3.q)={vdd} v(xarray.xr15q3.xc3.qb)=0
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd}
+ v(bl3)={vdd} v(blb3)={vdd} v(bl4)={vdd} v(blb4)={vdd} v(bl5)={vdd} v(blb5)={vdd}
+ v(bl6)={vdd} v(blb6)={vdd} v(bl7)={vdd} v(blb7)={vdd} v(bl8)={vdd} v(blb8)={vdd}
+ v(bl9)={vdd} v(blb9)={vdd} v(bl10)={vdd} v(blb10)={vdd} v(bl11)={vdd} v(blb11)={vdd}
+ v(bl12)={vdd} v(blb12)={vdd} v(bl13)={vdd} v(blb13)={vdd} v(bl14)={vdd} v(blb14)={vdd}
+ v(bl15)={vdd} v(blb15)={vdd}
.ic v(holdb0)={vdd} v(holdb1)={vdd} v(holdb2)={vdd} v(holdb3)={vdd} v(holdb4)={vdd} v(holdb5)={vdd}
+ v(holdb6)={vdd} v(holdb7)={vdd} v(holdb8)={vdd} v(holdb9)={vdd} v(holdb10)={vdd} v(holdb11)={vdd}
+ v(holdb12)={vdd} v(holdb13)={vdd} v(holdb14)={vdd} v(holdb15)={vdd}

.options klu noinit

.control
save v(vpwr) v(holdb15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(e15_0) v(e15_1) v(e15_2) v(e15_3) v(e15_4) v(e15_5) v(e15_6) v(e15_7) v(e15_8) v(e15_9) v(e15_10) v(e15_11) v(e15_12) v(e15_13) v(e15_14) v(e15_15)
save v(xarray.xr0q0.xc0.q) v(xarray.xr0q0.xc0.qb) v(xarray.xr0q0.xc1.q) v(xarray.xr0q0.xc1.qb)
+ v(xarray.xr0q0.xc2.q) v(xarray.xr0q0.xc2.qb) v(xarray.xr0q0.xc3.q) v(xarray.xr0q0.xc3.qb)
+ v(xarray.xr0q1.xc0.q) v(xarray.xr0q1.xc0.qb) v(xarray.xr0q1.xc1.q) v(xarray.xr0q1.xc1.qb)
+ v(xarray.xr0q1.xc2.q) v(xarray.xr0q1.xc2.qb) v(xarray.xr0q1.xc3.q) v(xarray.xr0q1.xc3.qb)
+ v(xarray.xr0q2.xc0.q) v(xarray.xr0q2.xc0.qb) v(xarray.xr0q2.xc1.q) v(xarray.xr0q2.xc1.qb)
+ v(xarray.xr0q2.xc2.q) v(xarray.xr0q2.xc2.qb) v(xarray.xr0q2.xc3.q) v(xarray.xr0q2.xc3.qb)
+ v(xarray.xr0q3.xc0.q) v(xarray.xr0q3.xc0.qb) v(xarray.xr0q3.xc1.q) v(xarray.xr0q3.xc1.qb)
+ v(xarray.xr0q3.xc2.q) v(xarray.xr0q3.xc2.qb) v(xarray.xr0q3.xc3.q) v(xarray.xr0q3.xc3.qb)
+ v(xarray.xr15q0.xc0.q) v(xarray.xr15q0.xc0.qb) v(xarray.xr15q0.xc1.q) v(xarray.xr15q0.xc1.qb)
+ v(xarray.xr15q0.xc2.q) v(xarray.xr15q0.xc2.qb) v(xarray.xr15q0.xc3.q) v(xarray.xr15q0.xc3.qb)
+ v(xarray.xr15q1.xc0.q) v(xarray.xr15q1.xc0.qb) v(xarray.xr15q1.xc1.q) v(xarray.xr15q1.xc1.qb)
+ v(xarray.xr15q1.xc2.q) v(xarray.xr15q1.xc2.qb) v(xarray.xr15q1.xc3.q) v(xarray.xr15q1.xc3.qb)
+ v(xarray.xr15q2.xc0.q) v(xarray.xr15q2.xc0.qb) v(xarray.xr15q2.xc1.q) v(xarray.xr15q2.xc1.qb)
+ v(xarray.xr15q2.xc2.q) v(xarray.xr15q2.xc2.qb) v(xarray.xr15q2.xc3.q) v(xarray.xr15q2.xc3.qb)
+ v(xarray.xr15q3.xc0.q) v(xarray.xr15q3.xc0.qb) v(xarray.xr15q3.xc1.q) v(xarray.xr15q3.xc1.qb)
+ v(xarray.xr15q3.xc2.q) v(xarray.xr15q3.xc2.qb) v(xarray.xr15q3.xc3.q) v(xarray.xr15q3.xc3.qb)
tran 20p 164.5n 0 0.5n uic

* LATCH SPLITS
let split0_0 = v(xarray.xr0q0.xc0.q) - v(xarray.xr0q0.xc0.qb)
let split0_1 = v(xarray.xr0q0.xc1.q) - v(xarray.xr0q0.xc1.qb)
let split0_2 = v(xarray.xr0q0.xc2.q) - v(xarray.xr0q0.xc2.qb)
let split0_3 = v(xarray.xr0q0.xc3.q) - v(xarray.xr0q0.xc3.qb)
let split0_4 = v(xarray.xr0q1.xc0.q) - v(xarray.xr0q1.xc0.qb)
let split0_5 = v(xarray.xr0q1.xc1.q) - v(xarray.xr0q1.xc1.qb)
let split0_6 = v(xarray.xr0q1.xc2.q) - v(xarray.xr0q1.xc2.qb)
let split0_7 = v(xarray.xr0q1.xc3.q) - v(xarray.xr0q1.xc3.qb)
let split0_8 = v(xarray.xr0q2.xc0.q) - v(xarray.xr0q2.xc0.qb)
let split0_9 = v(xarray.xr0q2.xc1.q) - v(xarray.xr0q2.xc1.qb)
let split0_10 = v(xarray.xr0q2.xc2.q) - v(xarray.xr0q2.xc2.qb)
let split0_11 = v(xarray.xr0q2.xc3.q) - v(xarray.xr0q2.xc3.qb)
let split0_12 = v(xarray.xr0q3.xc0.q) - v(xarray.xr0q3.xc0.qb)
let split0_13 = v(xarray.xr0q3.xc1.q) - v(xarray.xr0q3.xc1.qb)
let split0_14 = v(xarray.xr0q3.xc2.q) - v(xarray.xr0q3.xc2.qb)
let split0_15 = v(xarray.xr0q3.xc3.q) - v(xarray.xr0q3.xc3.qb)
let split15_0 = v(xarray.xr15q0.xc0.q) - v(xarray.xr15q0.xc0.qb)
let split15_1 = v(xarray.xr15q0.xc1.q) - v(xarray.xr15q0.xc1.qb)
let split15_2 = v(xarray.xr15q0.xc2.q) - v(xarray.xr15q0.xc2.qb)
let split15_3 = v(xarray.xr15q0.xc3.q) - v(xarray.xr15q0.xc3.qb)
let split15_4 = v(xarray.xr15q1.xc0.q) - v(xarray.xr15q1.xc0.qb)
let split15_5 = v(xarray.xr15q1.xc1.q) - v(xarray.xr15q1.xc1.qb)
let split15_6 = v(xarray.xr15q1.xc2.q) - v(xarray.xr15q1.xc2.qb)
let split15_7 = v(xarray.xr15q1.xc3.q) - v(xarray.xr15q1.xc3.qb)
let split15_8 = v(xarray.xr15q2.xc0.q) - v(xarray.xr15q2.xc0.qb)
let split15_9 = v(xarray.xr15q2.xc1.q) - v(xarray.xr15q2.xc1.qb)
let split15_10 = v(xarray.xr15q2.xc2.q) - v(xarray.xr15q2.xc2.qb)
let split15_11 = v(xarray.xr15q2.xc3.q) - v(xarray.xr15q2.xc3.qb)
let split15_12 = v(xarray.xr15q3.xc0.q) - v(xarray.xr15q3.xc0.qb)
let split15_13 = v(xarray.xr15q3.xc1.q) - v(xarray.xr15q3.xc1.qb)
let split15_14 = v(xarray.xr15q3.xc2.q) - v(xarray.xr15q3.xc2.qb)
let split15_15 = v(xarray.xr15q3.xc3.q) - v(xarray.xr15q3.xc3.qb)

* SUPPLY AND SENTINELS
* Every measure starts from a sentinel that no level or time here can reach (-1, or -9 for a latch
* split), and is checked after.
let failed = 0
let supply = -1
meas tran supply find v(vpwr) at=1n
if supply < 0.5
  let failed = failed + 1
end
let half = 0.5 * supply
let high = 0.9 * supply

* LATCHES OF ROWS 0 AND 15
* Checked before the writes, after each pair of writes and just before the Hold edge. Each latch
* must hold the expected data with q and qb more than 0.9 VDD apart. The first check is the
* starting state, without which no figure is printed.
compose checks values 9.5n 39.5n 119.5n 160.5n
compose row0 values 0 1 0 0
compose row15 values 1 0 1 1
let start_errors = 0
let latch_errors = 0
let k = 0
while k < length(checks)
  let t = checks[k]
  foreach r 0 15
    if $r = 0
      let expect = row0[k]
    else
      let expect = row15[k]
    end
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let split = -9
      meas tran split find split{$r}_{$c} at=$&t
      if split < -5
        let failed = failed + 1
      end
      if split * (2 * expect - 1) < 0.9 * supply
        let latch_errors = latch_errors + 1
        if k = 0
          let start_errors = start_errors + 1
        end
      end
    end
  end
  let k = k + 1
end
echo "latch errors: $&latch_errors"

* READ RESULTS
* Ones and zeros in both rows, each checked on q at the end of its read cycle
compose read_at values 59.5n 79.5n 139.5n 159.5n
compose read_bit values 1 0 0 1
let read_errors = 0
let k = 0
while k < length(read_at)
  let t = read_at[k]
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q_level = -1
    meas tran q_level find v(q{$c}) at=$&t
    if q_level < -0.5
      let failed = failed + 1
    end
    if (q_level - half) * (2 * read_bit[k] - 1) < 0.4 * supply
      let read_errors = read_errors + 1
    end
  end
  let k = k + 1
end
echo "read errors: $&read_errors"

* ELECTRODES OF ROW 15
* Timed from holdb15 at 50 % to the slowest electrode at 0.9 VDD.
let t_holdb = -1
meas tran t_holdb when v(holdb15)=$&half fall=1 td=160.9n
if t_holdb < 0
  let failed = failed + 1
end
let t_last = -1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_el = -1
  meas tran t_el when v(e15_{$c})=$&high rise=1 td=160.9n
  if t_el < 0
    let failed = failed + 1
  end
  if t_el > t_last
    let t_last = t_el
  end
end
echo "failed measures: $&failed"

if failed = 0 & start_errors = 0
  echo "read_errors = $&read_errors"
end
if failed = 0 & latch_errors = 0 & read_errors = 0
  let row15_t90 = (t_last - t_holdb) * 1e9
  echo "row15_t90_ns = $&row15_t90"
end
rusage all
.endc

.end
