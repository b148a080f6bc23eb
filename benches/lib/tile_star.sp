.subckt pixel_tile_star vdd vss a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pre_n wl_en we sae hold e0_0 e0_1 e0_2 e0_3 e0_4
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

* HOLD STAGES FROM THE PIN
xs0 hold out0 holdb0 vdd vss hold_stage
xs1 hold out1 holdb1 vdd vss hold_stage
xs2 hold out2 holdb2 vdd vss hold_stage
xs3 hold out3 holdb3 vdd vss hold_stage
xs4 hold out4 holdb4 vdd vss hold_stage
xs5 hold out5 holdb5 vdd vss hold_stage
xs6 hold out6 holdb6 vdd vss hold_stage
xs7 hold out7 holdb7 vdd vss hold_stage
xs8 hold out8 holdb8 vdd vss hold_stage
xs9 hold out9 holdb9 vdd vss hold_stage
xs10 hold out10 holdb10 vdd vss hold_stage
xs11 hold out11 holdb11 vdd vss hold_stage
xs12 hold out12 holdb12 vdd vss hold_stage
xs13 hold out13 holdb13 vdd vss hold_stage
xs14 hold out14 holdb14 vdd vss hold_stage
xs15 hold out15 holdb15 vdd vss hold_stage

* CHAIN LOADS
* Each output sees what a chained stage drives, the next stage's input inverter and one row
* pitch of wire, so that the stages switch as they do in the chain.
xpl0 sink0 out0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as the stage input
xnl0 sink0 out0 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as the stage input
xwl0 out0 vss cparasitic c=0.8f
xpl1 sink1 out1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as the stage input
xnl1 sink1 out1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as the stage input
xwl1 out1 vss cparasitic c=0.8f
xpl2 sink2 out2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as the stage input
xnl2 sink2 out2 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as the stage input
xwl2 out2 vss cparasitic c=0.8f
xpl3 sink3 out3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as the stage input
xnl3 sink3 out3 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as the stage input
xwl3 out3 vss cparasitic c=0.8f
xpl4 sink4 out4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as the stage input
xnl4 sink4 out4 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as the stage input
xwl4 out4 vss cparasitic c=0.8f
xpl5 sink5 out5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as the stage input
xnl5 sink5 out5 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as the stage input
xwl5 out5 vss cparasitic c=0.8f
xpl6 sink6 out6 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as the stage input
xnl6 sink6 out6 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as the stage input
xwl6 out6 vss cparasitic c=0.8f
xpl7 sink7 out7 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as the stage input
xnl7 sink7 out7 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as the stage input
xwl7 out7 vss cparasitic c=0.8f
xpl8 sink8 out8 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as the stage input
xnl8 sink8 out8 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as the stage input
xwl8 out8 vss cparasitic c=0.8f
xpl9 sink9 out9 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as the stage input
xnl9 sink9 out9 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as the stage input
xwl9 out9 vss cparasitic c=0.8f
xpl10 sink10 out10 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as the stage input
xnl10 sink10 out10 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as the stage input
xwl10 out10 vss cparasitic c=0.8f
xpl11 sink11 out11 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as the stage input
xnl11 sink11 out11 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as the stage input
xwl11 out11 vss cparasitic c=0.8f
xpl12 sink12 out12 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as the stage input
xnl12 sink12 out12 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as the stage input
xwl12 out12 vss cparasitic c=0.8f
xpl13 sink13 out13 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as the stage input
xnl13 sink13 out13 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as the stage input
xwl13 out13 vss cparasitic c=0.8f
xpl14 sink14 out14 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as the stage input
xnl14 sink14 out14 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as the stage input
xwl14 out14 vss cparasitic c=0.8f
xpl15 sink15 out15 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ as the stage input
xnl15 sink15 out15 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as the stage input
xwl15 out15 vss cparasitic c=0.8f
.ends pixel_tile_star
