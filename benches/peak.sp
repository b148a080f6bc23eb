Peak supply current, chained Hold against every stage fed from the pin

.include ../ip/pixel_tile.sp
.include lib/tile_star.sp
.include lib/tile_fixture.sp
.include lib/ones_xtile.sp
.include lib/ones_xstar.sp

* SUPPLIES
* Each tile has its own VDD source, so that each current is read alone.
vchain vdd_chain 0 {vdd}
vstar vdd_star 0 {vdd}
vdrive drive 0 {vdd}
vcom_chain vcom_dac_chain 0 {vito}
rcom_chain vcom_dac_chain c_vcom 50
vcom_star vcom_dac_star 0 {vito}
rcom_star vcom_dac_star s_vcom 50

* HOLD EDGE
vhold_src hold_src 0 pwl(0 0 2n 0 2.1n {vdd})
xbuf_chain c_hold hold_src drive 0 sg13g2_buf_2
xbuf_star s_hold hold_src drive 0 sg13g2_buf_2

* CHAINED TILE
xtile vdd_chain 0 c_a0 c_a1 c_a2 c_a3 c_d0 c_d1 c_d2 c_d3 c_d4 c_d5 c_d6 c_d7 c_d8 c_d9 c_d10 c_d11
+ c_d12 c_d13 c_d14 c_d15 c_q0 c_q1 c_q2 c_q3 c_q4 c_q5 c_q6 c_q7 c_q8 c_q9 c_q10 c_q11 c_q12 c_q13
+ c_q14 c_q15 c_pre_n c_wl_en c_we c_sae c_hold c_e0_0 c_e0_1 c_e0_2 c_e0_3 c_e0_4 c_e0_5 c_e0_6
+ c_e0_7 c_e0_8 c_e0_9 c_e0_10 c_e0_11 c_e0_12 c_e0_13 c_e0_14 c_e0_15 c_e1_0 c_e1_1 c_e1_2 c_e1_3
+ c_e1_4 c_e1_5 c_e1_6 c_e1_7 c_e1_8 c_e1_9 c_e1_10 c_e1_11 c_e1_12 c_e1_13 c_e1_14 c_e1_15 c_e2_0
+ c_e2_1 c_e2_2 c_e2_3 c_e2_4 c_e2_5 c_e2_6 c_e2_7 c_e2_8 c_e2_9 c_e2_10 c_e2_11 c_e2_12 c_e2_13
+ c_e2_14 c_e2_15 c_e3_0 c_e3_1 c_e3_2 c_e3_3 c_e3_4 c_e3_5 c_e3_6 c_e3_7 c_e3_8 c_e3_9 c_e3_10
+ c_e3_11 c_e3_12 c_e3_13 c_e3_14 c_e3_15 c_e4_0 c_e4_1 c_e4_2 c_e4_3 c_e4_4 c_e4_5 c_e4_6 c_e4_7
+ c_e4_8 c_e4_9 c_e4_10 c_e4_11 c_e4_12 c_e4_13 c_e4_14 c_e4_15 c_e5_0 c_e5_1 c_e5_2 c_e5_3 c_e5_4
+ c_e5_5 c_e5_6 c_e5_7 c_e5_8 c_e5_9 c_e5_10 c_e5_11 c_e5_12 c_e5_13 c_e5_14 c_e5_15 c_e6_0 c_e6_1
+ c_e6_2 c_e6_3 c_e6_4 c_e6_5 c_e6_6 c_e6_7 c_e6_8 c_e6_9 c_e6_10 c_e6_11 c_e6_12 c_e6_13 c_e6_14
+ c_e6_15 c_e7_0 c_e7_1 c_e7_2 c_e7_3 c_e7_4 c_e7_5 c_e7_6 c_e7_7 c_e7_8 c_e7_9 c_e7_10 c_e7_11
+ c_e7_12 c_e7_13 c_e7_14 c_e7_15 c_e8_0 c_e8_1 c_e8_2 c_e8_3 c_e8_4 c_e8_5 c_e8_6 c_e8_7 c_e8_8
+ c_e8_9 c_e8_10 c_e8_11 c_e8_12 c_e8_13 c_e8_14 c_e8_15 c_e9_0 c_e9_1 c_e9_2 c_e9_3 c_e9_4 c_e9_5
+ c_e9_6 c_e9_7 c_e9_8 c_e9_9 c_e9_10 c_e9_11 c_e9_12 c_e9_13 c_e9_14 c_e9_15 c_e10_0 c_e10_1 c_e10_2
+ c_e10_3 c_e10_4 c_e10_5 c_e10_6 c_e10_7 c_e10_8 c_e10_9 c_e10_10 c_e10_11 c_e10_12 c_e10_13
+ c_e10_14 c_e10_15 c_e11_0 c_e11_1 c_e11_2 c_e11_3 c_e11_4 c_e11_5 c_e11_6 c_e11_7 c_e11_8 c_e11_9
+ c_e11_10 c_e11_11 c_e11_12 c_e11_13 c_e11_14 c_e11_15 c_e12_0 c_e12_1 c_e12_2 c_e12_3 c_e12_4
+ c_e12_5 c_e12_6 c_e12_7 c_e12_8 c_e12_9 c_e12_10 c_e12_11 c_e12_12 c_e12_13 c_e12_14 c_e12_15
+ c_e13_0 c_e13_1 c_e13_2 c_e13_3 c_e13_4 c_e13_5 c_e13_6 c_e13_7 c_e13_8 c_e13_9 c_e13_10 c_e13_11
+ c_e13_12 c_e13_13 c_e13_14 c_e13_15 c_e14_0 c_e14_1 c_e14_2 c_e14_3 c_e14_4 c_e14_5 c_e14_6 c_e14_7
+ c_e14_8 c_e14_9 c_e14_10 c_e14_11 c_e14_12 c_e14_13 c_e14_14 c_e14_15 c_e15_0 c_e15_1 c_e15_2
+ c_e15_3 c_e15_4 c_e15_5 c_e15_6 c_e15_7 c_e15_8 c_e15_9 c_e15_10 c_e15_11 c_e15_12 c_e15_13
+ c_e15_14 c_e15_15 pixel_tile
xrest_c c_a0 c_a1 c_a2 c_a3 c_d0 c_d1 c_d2 c_d3 c_d4 c_d5 c_d6 c_d7 c_d8 c_d9 c_d10 c_d11 c_d12 c_d13
+ c_d14 c_d15 c_pre_n c_wl_en c_we c_sae c_q0 c_q1 c_q2 c_q3 c_q4 c_q5 c_q6 c_q7 c_q8 c_q9 c_q10
+ c_q11 c_q12 c_q13 c_q14 c_q15 drive 0 pins_at_rest
xlc_c c_e0_0 c_e0_1 c_e0_2 c_e0_3 c_e0_4 c_e0_5 c_e0_6 c_e0_7 c_e0_8 c_e0_9 c_e0_10 c_e0_11 c_e0_12
+ c_e0_13 c_e0_14 c_e0_15 c_e1_0 c_e1_1 c_e1_2 c_e1_3 c_e1_4 c_e1_5 c_e1_6 c_e1_7 c_e1_8 c_e1_9
+ c_e1_10 c_e1_11 c_e1_12 c_e1_13 c_e1_14 c_e1_15 c_e2_0 c_e2_1 c_e2_2 c_e2_3 c_e2_4 c_e2_5 c_e2_6
+ c_e2_7 c_e2_8 c_e2_9 c_e2_10 c_e2_11 c_e2_12 c_e2_13 c_e2_14 c_e2_15 c_e3_0 c_e3_1 c_e3_2 c_e3_3
+ c_e3_4 c_e3_5 c_e3_6 c_e3_7 c_e3_8 c_e3_9 c_e3_10 c_e3_11 c_e3_12 c_e3_13 c_e3_14 c_e3_15 c_e4_0
+ c_e4_1 c_e4_2 c_e4_3 c_e4_4 c_e4_5 c_e4_6 c_e4_7 c_e4_8 c_e4_9 c_e4_10 c_e4_11 c_e4_12 c_e4_13
+ c_e4_14 c_e4_15 c_e5_0 c_e5_1 c_e5_2 c_e5_3 c_e5_4 c_e5_5 c_e5_6 c_e5_7 c_e5_8 c_e5_9 c_e5_10
+ c_e5_11 c_e5_12 c_e5_13 c_e5_14 c_e5_15 c_e6_0 c_e6_1 c_e6_2 c_e6_3 c_e6_4 c_e6_5 c_e6_6 c_e6_7
+ c_e6_8 c_e6_9 c_e6_10 c_e6_11 c_e6_12 c_e6_13 c_e6_14 c_e6_15 c_e7_0 c_e7_1 c_e7_2 c_e7_3 c_e7_4
+ c_e7_5 c_e7_6 c_e7_7 c_e7_8 c_e7_9 c_e7_10 c_e7_11 c_e7_12 c_e7_13 c_e7_14 c_e7_15 c_e8_0 c_e8_1
+ c_e8_2 c_e8_3 c_e8_4 c_e8_5 c_e8_6 c_e8_7 c_e8_8 c_e8_9 c_e8_10 c_e8_11 c_e8_12 c_e8_13 c_e8_14
+ c_e8_15 c_e9_0 c_e9_1 c_e9_2 c_e9_3 c_e9_4 c_e9_5 c_e9_6 c_e9_7 c_e9_8 c_e9_9 c_e9_10 c_e9_11
+ c_e9_12 c_e9_13 c_e9_14 c_e9_15 c_e10_0 c_e10_1 c_e10_2 c_e10_3 c_e10_4 c_e10_5 c_e10_6 c_e10_7
+ c_e10_8 c_e10_9 c_e10_10 c_e10_11 c_e10_12 c_e10_13 c_e10_14 c_e10_15 c_e11_0 c_e11_1 c_e11_2
+ c_e11_3 c_e11_4 c_e11_5 c_e11_6 c_e11_7 c_e11_8 c_e11_9 c_e11_10 c_e11_11 c_e11_12 c_e11_13
+ c_e11_14 c_e11_15 c_e12_0 c_e12_1 c_e12_2 c_e12_3 c_e12_4 c_e12_5 c_e12_6 c_e12_7 c_e12_8 c_e12_9
+ c_e12_10 c_e12_11 c_e12_12 c_e12_13 c_e12_14 c_e12_15 c_e13_0 c_e13_1 c_e13_2 c_e13_3 c_e13_4
+ c_e13_5 c_e13_6 c_e13_7 c_e13_8 c_e13_9 c_e13_10 c_e13_11 c_e13_12 c_e13_13 c_e13_14 c_e13_15
+ c_e14_0 c_e14_1 c_e14_2 c_e14_3 c_e14_4 c_e14_5 c_e14_6 c_e14_7 c_e14_8 c_e14_9 c_e14_10 c_e14_11
+ c_e14_12 c_e14_13 c_e14_14 c_e14_15 c_e15_0 c_e15_1 c_e15_2 c_e15_3 c_e15_4 c_e15_5 c_e15_6 c_e15_7
+ c_e15_8 c_e15_9 c_e15_10 c_e15_11 c_e15_12 c_e15_13 c_e15_14 c_e15_15 c_vcom lc_loads

* STAR TILE
xstar vdd_star 0 s_a0 s_a1 s_a2 s_a3 s_d0 s_d1 s_d2 s_d3 s_d4 s_d5 s_d6 s_d7 s_d8 s_d9 s_d10 s_d11
+ s_d12 s_d13 s_d14 s_d15 s_q0 s_q1 s_q2 s_q3 s_q4 s_q5 s_q6 s_q7 s_q8 s_q9 s_q10 s_q11 s_q12 s_q13
+ s_q14 s_q15 s_pre_n s_wl_en s_we s_sae s_hold s_e0_0 s_e0_1 s_e0_2 s_e0_3 s_e0_4 s_e0_5 s_e0_6
+ s_e0_7 s_e0_8 s_e0_9 s_e0_10 s_e0_11 s_e0_12 s_e0_13 s_e0_14 s_e0_15 s_e1_0 s_e1_1 s_e1_2 s_e1_3
+ s_e1_4 s_e1_5 s_e1_6 s_e1_7 s_e1_8 s_e1_9 s_e1_10 s_e1_11 s_e1_12 s_e1_13 s_e1_14 s_e1_15 s_e2_0
+ s_e2_1 s_e2_2 s_e2_3 s_e2_4 s_e2_5 s_e2_6 s_e2_7 s_e2_8 s_e2_9 s_e2_10 s_e2_11 s_e2_12 s_e2_13
+ s_e2_14 s_e2_15 s_e3_0 s_e3_1 s_e3_2 s_e3_3 s_e3_4 s_e3_5 s_e3_6 s_e3_7 s_e3_8 s_e3_9 s_e3_10
+ s_e3_11 s_e3_12 s_e3_13 s_e3_14 s_e3_15 s_e4_0 s_e4_1 s_e4_2 s_e4_3 s_e4_4 s_e4_5 s_e4_6 s_e4_7
+ s_e4_8 s_e4_9 s_e4_10 s_e4_11 s_e4_12 s_e4_13 s_e4_14 s_e4_15 s_e5_0 s_e5_1 s_e5_2 s_e5_3 s_e5_4
+ s_e5_5 s_e5_6 s_e5_7 s_e5_8 s_e5_9 s_e5_10 s_e5_11 s_e5_12 s_e5_13 s_e5_14 s_e5_15 s_e6_0 s_e6_1
+ s_e6_2 s_e6_3 s_e6_4 s_e6_5 s_e6_6 s_e6_7 s_e6_8 s_e6_9 s_e6_10 s_e6_11 s_e6_12 s_e6_13 s_e6_14
+ s_e6_15 s_e7_0 s_e7_1 s_e7_2 s_e7_3 s_e7_4 s_e7_5 s_e7_6 s_e7_7 s_e7_8 s_e7_9 s_e7_10 s_e7_11
+ s_e7_12 s_e7_13 s_e7_14 s_e7_15 s_e8_0 s_e8_1 s_e8_2 s_e8_3 s_e8_4 s_e8_5 s_e8_6 s_e8_7 s_e8_8
+ s_e8_9 s_e8_10 s_e8_11 s_e8_12 s_e8_13 s_e8_14 s_e8_15 s_e9_0 s_e9_1 s_e9_2 s_e9_3 s_e9_4 s_e9_5
+ s_e9_6 s_e9_7 s_e9_8 s_e9_9 s_e9_10 s_e9_11 s_e9_12 s_e9_13 s_e9_14 s_e9_15 s_e10_0 s_e10_1 s_e10_2
+ s_e10_3 s_e10_4 s_e10_5 s_e10_6 s_e10_7 s_e10_8 s_e10_9 s_e10_10 s_e10_11 s_e10_12 s_e10_13
+ s_e10_14 s_e10_15 s_e11_0 s_e11_1 s_e11_2 s_e11_3 s_e11_4 s_e11_5 s_e11_6 s_e11_7 s_e11_8 s_e11_9
+ s_e11_10 s_e11_11 s_e11_12 s_e11_13 s_e11_14 s_e11_15 s_e12_0 s_e12_1 s_e12_2 s_e12_3 s_e12_4
+ s_e12_5 s_e12_6 s_e12_7 s_e12_8 s_e12_9 s_e12_10 s_e12_11 s_e12_12 s_e12_13 s_e12_14 s_e12_15
+ s_e13_0 s_e13_1 s_e13_2 s_e13_3 s_e13_4 s_e13_5 s_e13_6 s_e13_7 s_e13_8 s_e13_9 s_e13_10 s_e13_11
+ s_e13_12 s_e13_13 s_e13_14 s_e13_15 s_e14_0 s_e14_1 s_e14_2 s_e14_3 s_e14_4 s_e14_5 s_e14_6 s_e14_7
+ s_e14_8 s_e14_9 s_e14_10 s_e14_11 s_e14_12 s_e14_13 s_e14_14 s_e14_15 s_e15_0 s_e15_1 s_e15_2
+ s_e15_3 s_e15_4 s_e15_5 s_e15_6 s_e15_7 s_e15_8 s_e15_9 s_e15_10 s_e15_11 s_e15_12 s_e15_13
+ s_e15_14 s_e15_15 pixel_tile_star
xrest_s s_a0 s_a1 s_a2 s_a3 s_d0 s_d1 s_d2 s_d3 s_d4 s_d5 s_d6 s_d7 s_d8 s_d9 s_d10 s_d11 s_d12 s_d13
+ s_d14 s_d15 s_pre_n s_wl_en s_we s_sae s_q0 s_q1 s_q2 s_q3 s_q4 s_q5 s_q6 s_q7 s_q8 s_q9 s_q10
+ s_q11 s_q12 s_q13 s_q14 s_q15 drive 0 pins_at_rest
xlc_s s_e0_0 s_e0_1 s_e0_2 s_e0_3 s_e0_4 s_e0_5 s_e0_6 s_e0_7 s_e0_8 s_e0_9 s_e0_10 s_e0_11 s_e0_12
+ s_e0_13 s_e0_14 s_e0_15 s_e1_0 s_e1_1 s_e1_2 s_e1_3 s_e1_4 s_e1_5 s_e1_6 s_e1_7 s_e1_8 s_e1_9
+ s_e1_10 s_e1_11 s_e1_12 s_e1_13 s_e1_14 s_e1_15 s_e2_0 s_e2_1 s_e2_2 s_e2_3 s_e2_4 s_e2_5 s_e2_6
+ s_e2_7 s_e2_8 s_e2_9 s_e2_10 s_e2_11 s_e2_12 s_e2_13 s_e2_14 s_e2_15 s_e3_0 s_e3_1 s_e3_2 s_e3_3
+ s_e3_4 s_e3_5 s_e3_6 s_e3_7 s_e3_8 s_e3_9 s_e3_10 s_e3_11 s_e3_12 s_e3_13 s_e3_14 s_e3_15 s_e4_0
+ s_e4_1 s_e4_2 s_e4_3 s_e4_4 s_e4_5 s_e4_6 s_e4_7 s_e4_8 s_e4_9 s_e4_10 s_e4_11 s_e4_12 s_e4_13
+ s_e4_14 s_e4_15 s_e5_0 s_e5_1 s_e5_2 s_e5_3 s_e5_4 s_e5_5 s_e5_6 s_e5_7 s_e5_8 s_e5_9 s_e5_10
+ s_e5_11 s_e5_12 s_e5_13 s_e5_14 s_e5_15 s_e6_0 s_e6_1 s_e6_2 s_e6_3 s_e6_4 s_e6_5 s_e6_6 s_e6_7
+ s_e6_8 s_e6_9 s_e6_10 s_e6_11 s_e6_12 s_e6_13 s_e6_14 s_e6_15 s_e7_0 s_e7_1 s_e7_2 s_e7_3 s_e7_4
+ s_e7_5 s_e7_6 s_e7_7 s_e7_8 s_e7_9 s_e7_10 s_e7_11 s_e7_12 s_e7_13 s_e7_14 s_e7_15 s_e8_0 s_e8_1
+ s_e8_2 s_e8_3 s_e8_4 s_e8_5 s_e8_6 s_e8_7 s_e8_8 s_e8_9 s_e8_10 s_e8_11 s_e8_12 s_e8_13 s_e8_14
+ s_e8_15 s_e9_0 s_e9_1 s_e9_2 s_e9_3 s_e9_4 s_e9_5 s_e9_6 s_e9_7 s_e9_8 s_e9_9 s_e9_10 s_e9_11
+ s_e9_12 s_e9_13 s_e9_14 s_e9_15 s_e10_0 s_e10_1 s_e10_2 s_e10_3 s_e10_4 s_e10_5 s_e10_6 s_e10_7
+ s_e10_8 s_e10_9 s_e10_10 s_e10_11 s_e10_12 s_e10_13 s_e10_14 s_e10_15 s_e11_0 s_e11_1 s_e11_2
+ s_e11_3 s_e11_4 s_e11_5 s_e11_6 s_e11_7 s_e11_8 s_e11_9 s_e11_10 s_e11_11 s_e11_12 s_e11_13
+ s_e11_14 s_e11_15 s_e12_0 s_e12_1 s_e12_2 s_e12_3 s_e12_4 s_e12_5 s_e12_6 s_e12_7 s_e12_8 s_e12_9
+ s_e12_10 s_e12_11 s_e12_12 s_e12_13 s_e12_14 s_e12_15 s_e13_0 s_e13_1 s_e13_2 s_e13_3 s_e13_4
+ s_e13_5 s_e13_6 s_e13_7 s_e13_8 s_e13_9 s_e13_10 s_e13_11 s_e13_12 s_e13_13 s_e13_14 s_e13_15
+ s_e14_0 s_e14_1 s_e14_2 s_e14_3 s_e14_4 s_e14_5 s_e14_6 s_e14_7 s_e14_8 s_e14_9 s_e14_10 s_e14_11
+ s_e14_12 s_e14_13 s_e14_14 s_e14_15 s_e15_0 s_e15_1 s_e15_2 s_e15_3 s_e15_4 s_e15_5 s_e15_6 s_e15_7
+ s_e15_8 s_e15_9 s_e15_10 s_e15_11 s_e15_12 s_e15_13 s_e15_14 s_e15_15 s_vcom lc_loads

.options klu noinit

.control
save v(vdd_chain) v(c_hold) v(s_hold) vchain#branch vstar#branch
foreach t xtile xstar
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1 2 3
      foreach k 0 1 2 3
        save v({$t}.xcore.xarray.xr{$r}q{$c}_xc{$k}_q) v({$t}.xcore.xarray.xr{$r}q{$c}_xc{$k}_qb)
      end
    end
  end
end
tran 20p 8n uic

* SUPPLY CURRENTS FOR THE DATASHEET
wrdata peak_currents.txt vchain#branch vstar#branch

* LATCH STATE BEFORE THE EDGE
* A latch counts as bad unless it holds the ones that the bench set. Each sentinel starts at zero,
* so a failed measure counts as bad too.
let supply = 0
meas tran supply find v(vdd_chain) at=1.95n
let bad = 0
foreach t xtile xstar
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1 2 3
      foreach k 0 1 2 3
        let vq = 0
        let vqb = 0
        meas tran vq find v({$t}.xcore.xarray.xr{$r}q{$c}_xc{$k}_q) at=1.95n
        meas tran vqb find v({$t}.xcore.xarray.xr{$r}q{$c}_xc{$k}_qb) at=1.95n
        if vq - vqb <= 0.9 * supply
          let bad = bad + 1
        end
      end
    end
  end
end
echo "latches not holding ones: $&bad"

* PEAK CURRENTS OVER THE EDGE
* Supply currents are negative while sourcing, so the peak is the minimum.
let peak_chain = 0
let peak_star = 0
meas tran peak_chain min vchain#branch from=2n to=8n
meas tran peak_star min vstar#branch from=2n to=8n

if bad = 0 & peak_chain < 0 & peak_star < 0 & supply > 0.5
  let ratio = 100 * peak_chain / peak_star
  let chain_ua = -1e6 * peak_chain
  let star_ua = -1e6 * peak_star
  echo "peak_ratio_pct = $&ratio"
  echo "peak_chain_ua = $&chain_ua"
  echo "peak_star_ua = $&star_ua"
end
rusage all
.endc

.end
