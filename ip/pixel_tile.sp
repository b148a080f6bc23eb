.include pixel_array.sp
.include row_decoder.sp
.include col_ctrl.sp
.include col_io.sp
.include sense_amp.sp
.include hold_chain.sp

* The supply is named vpwr inside tile_core. ngspice rewrote a node named vdd near the end of
* the long xarray line into the parameter {vdd}, which left the whole array unpowered.
.subckt tile_core vpwr vss a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2
+ q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pre_n wl_en we sae holdb0 holdb1 holdb2 holdb3 holdb4
+ holdb5 holdb6 holdb7 holdb8 holdb9 holdb10 holdb11 holdb12 holdb13 holdb14 holdb15 e0_0 e0_1 e0_2
+ e0_3 e0_4 e0_5 e0_6 e0_7 e0_8 e0_9 e0_10 e0_11 e0_12 e0_13 e0_14 e0_15 e1_0 e1_1 e1_2 e1_3 e1_4
+ e1_5 e1_6 e1_7 e1_8 e1_9 e1_10 e1_11 e1_12 e1_13 e1_14 e1_15 e2_0 e2_1 e2_2 e2_3 e2_4 e2_5 e2_6
+ e2_7 e2_8 e2_9 e2_10 e2_11 e2_12 e2_13 e2_14 e2_15 e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7 e3_8
+ e3_9 e3_10 e3_11 e3_12 e3_13 e3_14 e3_15 e4_0 e4_1 e4_2 e4_3 e4_4 e4_5 e4_6 e4_7 e4_8 e4_9 e4_10
+ e4_11 e4_12 e4_13 e4_14 e4_15 e5_0 e5_1 e5_2 e5_3 e5_4 e5_5 e5_6 e5_7 e5_8 e5_9 e5_10 e5_11 e5_12
+ e5_13 e5_14 e5_15 e6_0 e6_1 e6_2 e6_3 e6_4 e6_5 e6_6 e6_7 e6_8 e6_9 e6_10 e6_11 e6_12 e6_13 e6_14
+ e6_15 e7_0 e7_1 e7_2 e7_3 e7_4 e7_5 e7_6 e7_7 e7_8 e7_9 e7_10 e7_11 e7_12 e7_13 e7_14 e7_15 e8_0
+ e8_1 e8_2 e8_3 e8_4 e8_5 e8_6 e8_7 e8_8 e8_9 e8_10 e8_11 e8_12 e8_13 e8_14 e8_15 e9_0 e9_1 e9_2
+ e9_3 e9_4 e9_5 e9_6 e9_7 e9_8 e9_9 e9_10 e9_11 e9_12 e9_13 e9_14 e9_15 e10_0 e10_1 e10_2 e10_3
+ e10_4 e10_5 e10_6 e10_7 e10_8 e10_9 e10_10 e10_11 e10_12 e10_13 e10_14 e10_15 e11_0 e11_1 e11_2
+ e11_3 e11_4 e11_5 e11_6 e11_7 e11_8 e11_9 e11_10 e11_11 e11_12 e11_13 e11_14 e11_15 e12_0 e12_1
+ e12_2 e12_3 e12_4 e12_5 e12_6 e12_7 e12_8 e12_9 e12_10 e12_11 e12_12 e12_13 e12_14 e12_15 e13_0
+ e13_1 e13_2 e13_3 e13_4 e13_5 e13_6 e13_7 e13_8 e13_9 e13_10 e13_11 e13_12 e13_13 e13_14 e13_15
+ e14_0 e14_1 e14_2 e14_3 e14_4 e14_5 e14_6 e14_7 e14_8 e14_9 e14_10 e14_11 e14_12 e14_13 e14_14
+ e14_15 e15_0 e15_1 e15_2 e15_3 e15_4 e15_5 e15_6 e15_7 e15_8 e15_9 e15_10 e15_11 e15_12 e15_13
+ e15_14 e15_15

* ARRAY
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3
+ blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 holdb0 holdb1 holdb2 holdb3 holdb4 holdb5 holdb6 holdb7
+ holdb8 holdb9 holdb10 holdb11 holdb12 holdb13 holdb14 holdb15 e0_0 e0_1 e0_2 e0_3 e0_4 e0_5 e0_6
+ e0_7 e0_8 e0_9 e0_10 e0_11 e0_12 e0_13 e0_14 e0_15 e1_0 e1_1 e1_2 e1_3 e1_4 e1_5 e1_6 e1_7 e1_8
+ e1_9 e1_10 e1_11 e1_12 e1_13 e1_14 e1_15 e2_0 e2_1 e2_2 e2_3 e2_4 e2_5 e2_6 e2_7 e2_8 e2_9 e2_10
+ e2_11 e2_12 e2_13 e2_14 e2_15 e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7 e3_8 e3_9 e3_10 e3_11 e3_12
+ e3_13 e3_14 e3_15 e4_0 e4_1 e4_2 e4_3 e4_4 e4_5 e4_6 e4_7 e4_8 e4_9 e4_10 e4_11 e4_12 e4_13 e4_14
+ e4_15 e5_0 e5_1 e5_2 e5_3 e5_4 e5_5 e5_6 e5_7 e5_8 e5_9 e5_10 e5_11 e5_12 e5_13 e5_14 e5_15 e6_0
+ e6_1 e6_2 e6_3 e6_4 e6_5 e6_6 e6_7 e6_8 e6_9 e6_10 e6_11 e6_12 e6_13 e6_14 e6_15 e7_0 e7_1 e7_2
+ e7_3 e7_4 e7_5 e7_6 e7_7 e7_8 e7_9 e7_10 e7_11 e7_12 e7_13 e7_14 e7_15 e8_0 e8_1 e8_2 e8_3 e8_4
+ e8_5 e8_6 e8_7 e8_8 e8_9 e8_10 e8_11 e8_12 e8_13 e8_14 e8_15 e9_0 e9_1 e9_2 e9_3 e9_4 e9_5 e9_6
+ e9_7 e9_8 e9_9 e9_10 e9_11 e9_12 e9_13 e9_14 e9_15 e10_0 e10_1 e10_2 e10_3 e10_4 e10_5 e10_6 e10_7
+ e10_8 e10_9 e10_10 e10_11 e10_12 e10_13 e10_14 e10_15 e11_0 e11_1 e11_2 e11_3 e11_4 e11_5 e11_6
+ e11_7 e11_8 e11_9 e11_10 e11_11 e11_12 e11_13 e11_14 e11_15 e12_0 e12_1 e12_2 e12_3 e12_4 e12_5
+ e12_6 e12_7 e12_8 e12_9 e12_10 e12_11 e12_12 e12_13 e12_14 e12_15 e13_0 e13_1 e13_2 e13_3 e13_4
+ e13_5 e13_6 e13_7 e13_8 e13_9 e13_10 e13_11 e13_12 e13_13 e13_14 e13_15 e14_0 e14_1 e14_2 e14_3
+ e14_4 e14_5 e14_6 e14_7 e14_8 e14_9 e14_10 e14_11 e14_12 e14_13 e14_14 e14_15 e15_0 e15_1 e15_2
+ e15_3 e15_4 e15_5 e15_6 e15_7 e15_8 e15_9 e15_10 e15_11 e15_12 e15_13 e15_14 e15_15 vpwr vss
+ pixel_array

* ROWS
xdecoder a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vpwr
+ vss row_decoder

* COLUMNS
xcontrol pre_n we pch_g pch_gb wen vpwr vss col_ctrl
xcolumn0 bl0 blb0 pch_g pch_gb wen d0 vpwr vss col_io
xcolumn1 bl1 blb1 pch_g pch_gb wen d1 vpwr vss col_io
xcolumn2 bl2 blb2 pch_g pch_gb wen d2 vpwr vss col_io
xcolumn3 bl3 blb3 pch_g pch_gb wen d3 vpwr vss col_io
xcolumn4 bl4 blb4 pch_g pch_gb wen d4 vpwr vss col_io
xcolumn5 bl5 blb5 pch_g pch_gb wen d5 vpwr vss col_io
xcolumn6 bl6 blb6 pch_g pch_gb wen d6 vpwr vss col_io
xcolumn7 bl7 blb7 pch_g pch_gb wen d7 vpwr vss col_io
xcolumn8 bl8 blb8 pch_g pch_gb wen d8 vpwr vss col_io
xcolumn9 bl9 blb9 pch_g pch_gb wen d9 vpwr vss col_io
xcolumn10 bl10 blb10 pch_g pch_gb wen d10 vpwr vss col_io
xcolumn11 bl11 blb11 pch_g pch_gb wen d11 vpwr vss col_io
xcolumn12 bl12 blb12 pch_g pch_gb wen d12 vpwr vss col_io
xcolumn13 bl13 blb13 pch_g pch_gb wen d13 vpwr vss col_io
xcolumn14 bl14 blb14 pch_g pch_gb wen d14 vpwr vss col_io
xcolumn15 bl15 blb15 pch_g pch_gb wen d15 vpwr vss col_io

xsense0 bl0 blb0 sae q0 vpwr vss sense_amp
xsense1 bl1 blb1 sae q1 vpwr vss sense_amp
xsense2 bl2 blb2 sae q2 vpwr vss sense_amp
xsense3 bl3 blb3 sae q3 vpwr vss sense_amp
xsense4 bl4 blb4 sae q4 vpwr vss sense_amp
xsense5 bl5 blb5 sae q5 vpwr vss sense_amp
xsense6 bl6 blb6 sae q6 vpwr vss sense_amp
xsense7 bl7 blb7 sae q7 vpwr vss sense_amp
xsense8 bl8 blb8 sae q8 vpwr vss sense_amp
xsense9 bl9 blb9 sae q9 vpwr vss sense_amp
xsense10 bl10 blb10 sae q10 vpwr vss sense_amp
xsense11 bl11 blb11 sae q11 vpwr vss sense_amp
xsense12 bl12 blb12 sae q12 vpwr vss sense_amp
xsense13 bl13 blb13 sae q13 vpwr vss sense_amp
xsense14 bl14 blb14 sae q14 vpwr vss sense_amp
xsense15 bl15 blb15 sae q15 vpwr vss sense_amp
.ends tile_core

.subckt pixel_tile vdd vss a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1
+ q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pre_n wl_en we sae hold e0_0 e0_1 e0_2 e0_3 e0_4
+ e0_5 e0_6 e0_7 e0_8 e0_9 e0_10 e0_11 e0_12 e0_13 e0_14 e0_15 e1_0 e1_1 e1_2 e1_3 e1_4 e1_5 e1_6
+ e1_7 e1_8 e1_9 e1_10 e1_11 e1_12 e1_13 e1_14 e1_15 e2_0 e2_1 e2_2 e2_3 e2_4 e2_5 e2_6 e2_7 e2_8
+ e2_9 e2_10 e2_11 e2_12 e2_13 e2_14 e2_15 e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7 e3_8 e3_9 e3_10
+ e3_11 e3_12 e3_13 e3_14 e3_15 e4_0 e4_1 e4_2 e4_3 e4_4 e4_5 e4_6 e4_7 e4_8 e4_9 e4_10 e4_11 e4_12
+ e4_13 e4_14 e4_15 e5_0 e5_1 e5_2 e5_3 e5_4 e5_5 e5_6 e5_7 e5_8 e5_9 e5_10 e5_11 e5_12 e5_13 e5_14
+ e5_15 e6_0 e6_1 e6_2 e6_3 e6_4 e6_5 e6_6 e6_7 e6_8 e6_9 e6_10 e6_11 e6_12 e6_13 e6_14 e6_15 e7_0
+ e7_1 e7_2 e7_3 e7_4 e7_5 e7_6 e7_7 e7_8 e7_9 e7_10 e7_11 e7_12 e7_13 e7_14 e7_15 e8_0 e8_1 e8_2
+ e8_3 e8_4 e8_5 e8_6 e8_7 e8_8 e8_9 e8_10 e8_11 e8_12 e8_13 e8_14 e8_15 e9_0 e9_1 e9_2 e9_3 e9_4
+ e9_5 e9_6 e9_7 e9_8 e9_9 e9_10 e9_11 e9_12 e9_13 e9_14 e9_15 e10_0 e10_1 e10_2 e10_3 e10_4 e10_5
+ e10_6 e10_7 e10_8 e10_9 e10_10 e10_11 e10_12 e10_13 e10_14 e10_15 e11_0 e11_1 e11_2 e11_3 e11_4
+ e11_5 e11_6 e11_7 e11_8 e11_9 e11_10 e11_11 e11_12 e11_13 e11_14 e11_15 e12_0 e12_1 e12_2 e12_3
+ e12_4 e12_5 e12_6 e12_7 e12_8 e12_9 e12_10 e12_11 e12_12 e12_13 e12_14 e12_15 e13_0 e13_1 e13_2
+ e13_3 e13_4 e13_5 e13_6 e13_7 e13_8 e13_9 e13_10 e13_11 e13_12 e13_13 e13_14 e13_15 e14_0 e14_1
+ e14_2 e14_3 e14_4 e14_5 e14_6 e14_7 e14_8 e14_9 e14_10 e14_11 e14_12 e14_13 e14_14 e14_15 e15_0
+ e15_1 e15_2 e15_3 e15_4 e15_5 e15_6 e15_7 e15_8 e15_9 e15_10 e15_11 e15_12 e15_13 e15_14 e15_15
xcore vdd vss a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6
+ q7 q8 q9 q10 q11 q12 q13 q14 q15 pre_n wl_en we sae holdb0 holdb1 holdb2 holdb3 holdb4 holdb5
+ holdb6 holdb7 holdb8 holdb9 holdb10 holdb11 holdb12 holdb13 holdb14 holdb15 e0_0 e0_1 e0_2 e0_3
+ e0_4 e0_5 e0_6 e0_7 e0_8 e0_9 e0_10 e0_11 e0_12 e0_13 e0_14 e0_15 e1_0 e1_1 e1_2 e1_3 e1_4 e1_5
+ e1_6 e1_7 e1_8 e1_9 e1_10 e1_11 e1_12 e1_13 e1_14 e1_15 e2_0 e2_1 e2_2 e2_3 e2_4 e2_5 e2_6 e2_7
+ e2_8 e2_9 e2_10 e2_11 e2_12 e2_13 e2_14 e2_15 e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7 e3_8 e3_9
+ e3_10 e3_11 e3_12 e3_13 e3_14 e3_15 e4_0 e4_1 e4_2 e4_3 e4_4 e4_5 e4_6 e4_7 e4_8 e4_9 e4_10 e4_11
+ e4_12 e4_13 e4_14 e4_15 e5_0 e5_1 e5_2 e5_3 e5_4 e5_5 e5_6 e5_7 e5_8 e5_9 e5_10 e5_11 e5_12 e5_13
+ e5_14 e5_15 e6_0 e6_1 e6_2 e6_3 e6_4 e6_5 e6_6 e6_7 e6_8 e6_9 e6_10 e6_11 e6_12 e6_13 e6_14 e6_15
+ e7_0 e7_1 e7_2 e7_3 e7_4 e7_5 e7_6 e7_7 e7_8 e7_9 e7_10 e7_11 e7_12 e7_13 e7_14 e7_15 e8_0 e8_1
+ e8_2 e8_3 e8_4 e8_5 e8_6 e8_7 e8_8 e8_9 e8_10 e8_11 e8_12 e8_13 e8_14 e8_15 e9_0 e9_1 e9_2 e9_3
+ e9_4 e9_5 e9_6 e9_7 e9_8 e9_9 e9_10 e9_11 e9_12 e9_13 e9_14 e9_15 e10_0 e10_1 e10_2 e10_3 e10_4
+ e10_5 e10_6 e10_7 e10_8 e10_9 e10_10 e10_11 e10_12 e10_13 e10_14 e10_15 e11_0 e11_1 e11_2 e11_3
+ e11_4 e11_5 e11_6 e11_7 e11_8 e11_9 e11_10 e11_11 e11_12 e11_13 e11_14 e11_15 e12_0 e12_1 e12_2
+ e12_3 e12_4 e12_5 e12_6 e12_7 e12_8 e12_9 e12_10 e12_11 e12_12 e12_13 e12_14 e12_15 e13_0 e13_1
+ e13_2 e13_3 e13_4 e13_5 e13_6 e13_7 e13_8 e13_9 e13_10 e13_11 e13_12 e13_13 e13_14 e13_15 e14_0
+ e14_1 e14_2 e14_3 e14_4 e14_5 e14_6 e14_7 e14_8 e14_9 e14_10 e14_11 e14_12 e14_13 e14_14 e14_15
+ e15_0 e15_1 e15_2 e15_3 e15_4 e15_5 e15_6 e15_7 e15_8 e15_9 e15_10 e15_11 e15_12 e15_13 e15_14
+ e15_15 tile_core
xhold hold holdb0 holdb1 holdb2 holdb3 holdb4 holdb5 holdb6 holdb7 holdb8 holdb9 holdb10 holdb11
+ holdb12 holdb13 holdb14 holdb15 vdd vss hold_chain
.ends pixel_tile
