Hold chain standby current at both Hold levels

.include ../ip/hold_chain.sp
.include ../ip/pixel_array.sp
.include lib/tile_fixture.sp
.include lib/ones_xarray.sp

* SUPPLIES
* The chain has its own VDD source, so that its leakage is read apart from the array.
vchain vdd_chain 0 {vdd}
varray vdd_array 0 {vdd}
vdrive drive 0 {vdd}
vcom_dac vcom_dac 0 {vito}
rcom vcom_dac vcom 50

* HOLD PIN
vhold_src hold_src 0 pwl(0 0 20n 0 20.1n {vdd})
xbuf_hold hold hold_src drive 0 sg13g2_buf_2

* CHAIN AND ITS ROWS
xchain hold holdb0 holdb1 holdb2 holdb3 holdb4 holdb5 holdb6 holdb7 holdb8 holdb9 holdb10 holdb11 holdb12 holdb13 holdb14 holdb15 vdd_chain 0 hold_chain
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4
+ blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8
+ wl9 wl10 wl11 wl12 wl13 wl14 wl15 holdb0 holdb1 holdb2 holdb3 holdb4 holdb5 holdb6 holdb7 holdb8
+ holdb9 holdb10 holdb11 holdb12 holdb13 holdb14 holdb15 e0_0 e0_1 e0_2 e0_3 e0_4 e0_5 e0_6 e0_7 e0_8
+ e0_9 e0_10 e0_11 e0_12 e0_13 e0_14 e0_15 e1_0 e1_1 e1_2 e1_3 e1_4 e1_5 e1_6 e1_7 e1_8 e1_9 e1_10
+ e1_11 e1_12 e1_13 e1_14 e1_15 e2_0 e2_1 e2_2 e2_3 e2_4 e2_5 e2_6 e2_7 e2_8 e2_9 e2_10 e2_11 e2_12
+ e2_13 e2_14 e2_15 e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7 e3_8 e3_9 e3_10 e3_11 e3_12 e3_13 e3_14
+ e3_15 e4_0 e4_1 e4_2 e4_3 e4_4 e4_5 e4_6 e4_7 e4_8 e4_9 e4_10 e4_11 e4_12 e4_13 e4_14 e4_15 e5_0
+ e5_1 e5_2 e5_3 e5_4 e5_5 e5_6 e5_7 e5_8 e5_9 e5_10 e5_11 e5_12 e5_13 e5_14 e5_15 e6_0 e6_1 e6_2
+ e6_3 e6_4 e6_5 e6_6 e6_7 e6_8 e6_9 e6_10 e6_11 e6_12 e6_13 e6_14 e6_15 e7_0 e7_1 e7_2 e7_3 e7_4
+ e7_5 e7_6 e7_7 e7_8 e7_9 e7_10 e7_11 e7_12 e7_13 e7_14 e7_15 e8_0 e8_1 e8_2 e8_3 e8_4 e8_5 e8_6
+ e8_7 e8_8 e8_9 e8_10 e8_11 e8_12 e8_13 e8_14 e8_15 e9_0 e9_1 e9_2 e9_3 e9_4 e9_5 e9_6 e9_7 e9_8
+ e9_9 e9_10 e9_11 e9_12 e9_13 e9_14 e9_15 e10_0 e10_1 e10_2 e10_3 e10_4 e10_5 e10_6 e10_7 e10_8
+ e10_9 e10_10 e10_11 e10_12 e10_13 e10_14 e10_15 e11_0 e11_1 e11_2 e11_3 e11_4 e11_5 e11_6 e11_7
+ e11_8 e11_9 e11_10 e11_11 e11_12 e11_13 e11_14 e11_15 e12_0 e12_1 e12_2 e12_3 e12_4 e12_5 e12_6
+ e12_7 e12_8 e12_9 e12_10 e12_11 e12_12 e12_13 e12_14 e12_15 e13_0 e13_1 e13_2 e13_3 e13_4 e13_5
+ e13_6 e13_7 e13_8 e13_9 e13_10 e13_11 e13_12 e13_13 e13_14 e13_15 e14_0 e14_1 e14_2 e14_3 e14_4
+ e14_5 e14_6 e14_7 e14_8 e14_9 e14_10 e14_11 e14_12 e14_13 e14_14 e14_15 e15_0 e15_1 e15_2 e15_3
+ e15_4 e15_5 e15_6 e15_7 e15_8 e15_9 e15_10 e15_11 e15_12 e15_13 e15_14 e15_15 vdd_array 0
+ pixel_array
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

* ARRAY PINS AT REST
xbuf_bl0 bl0 drive drive 0 sg13g2_buf_2
xbuf_blb0 blb0 drive drive 0 sg13g2_buf_2
xbuf_bl1 bl1 drive drive 0 sg13g2_buf_2
xbuf_blb1 blb1 drive drive 0 sg13g2_buf_2
xbuf_bl2 bl2 drive drive 0 sg13g2_buf_2
xbuf_blb2 blb2 drive drive 0 sg13g2_buf_2
xbuf_bl3 bl3 drive drive 0 sg13g2_buf_2
xbuf_blb3 blb3 drive drive 0 sg13g2_buf_2
xbuf_bl4 bl4 drive drive 0 sg13g2_buf_2
xbuf_blb4 blb4 drive drive 0 sg13g2_buf_2
xbuf_bl5 bl5 drive drive 0 sg13g2_buf_2
xbuf_blb5 blb5 drive drive 0 sg13g2_buf_2
xbuf_bl6 bl6 drive drive 0 sg13g2_buf_2
xbuf_blb6 blb6 drive drive 0 sg13g2_buf_2
xbuf_bl7 bl7 drive drive 0 sg13g2_buf_2
xbuf_blb7 blb7 drive drive 0 sg13g2_buf_2
xbuf_bl8 bl8 drive drive 0 sg13g2_buf_2
xbuf_blb8 blb8 drive drive 0 sg13g2_buf_2
xbuf_bl9 bl9 drive drive 0 sg13g2_buf_2
xbuf_blb9 blb9 drive drive 0 sg13g2_buf_2
xbuf_bl10 bl10 drive drive 0 sg13g2_buf_2
xbuf_blb10 blb10 drive drive 0 sg13g2_buf_2
xbuf_bl11 bl11 drive drive 0 sg13g2_buf_2
xbuf_blb11 blb11 drive drive 0 sg13g2_buf_2
xbuf_bl12 bl12 drive drive 0 sg13g2_buf_2
xbuf_blb12 blb12 drive drive 0 sg13g2_buf_2
xbuf_bl13 bl13 drive drive 0 sg13g2_buf_2
xbuf_blb13 blb13 drive drive 0 sg13g2_buf_2
xbuf_bl14 bl14 drive drive 0 sg13g2_buf_2
xbuf_blb14 blb14 drive drive 0 sg13g2_buf_2
xbuf_bl15 bl15 drive drive 0 sg13g2_buf_2
xbuf_blb15 blb15 drive drive 0 sg13g2_buf_2
xbuf_wl0 wl0 0 drive 0 sg13g2_buf_2
xbuf_wl1 wl1 0 drive 0 sg13g2_buf_2
xbuf_wl2 wl2 0 drive 0 sg13g2_buf_2
xbuf_wl3 wl3 0 drive 0 sg13g2_buf_2
xbuf_wl4 wl4 0 drive 0 sg13g2_buf_2
xbuf_wl5 wl5 0 drive 0 sg13g2_buf_2
xbuf_wl6 wl6 0 drive 0 sg13g2_buf_2
xbuf_wl7 wl7 0 drive 0 sg13g2_buf_2
xbuf_wl8 wl8 0 drive 0 sg13g2_buf_2
xbuf_wl9 wl9 0 drive 0 sg13g2_buf_2
xbuf_wl10 wl10 0 drive 0 sg13g2_buf_2
xbuf_wl11 wl11 0 drive 0 sg13g2_buf_2
xbuf_wl12 wl12 0 drive 0 sg13g2_buf_2
xbuf_wl13 wl13 0 drive 0 sg13g2_buf_2
xbuf_wl14 wl14 0 drive 0 sg13g2_buf_2
xbuf_wl15 wl15 0 drive 0 sg13g2_buf_2

.options klu noinit

* STARTING STATE
* VCOM starts at its level, so that uic does not step it from 0 V at t = 0.
.ic v(vcom_dac)={vito} v(vcom)={vito}

.control
save vchain#branch v(vdd_chain) v(hold)
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(holdb{$r})
end
tran 0.5n 40n uic

* SUPPLY AND ROW LINES IN EACH STATE
* Every Hold line must sit within 0.1 VDD of its rail at the end of each state. Each level starts
* at the wrong rail, so a failed measure counts as a wrong line.
let supply = 0
meas tran supply find v(vdd_chain) at=19n
let wrong_lines = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level_hold_low = 0
  let level_hold_high = supply
  meas tran level_hold_low find v(holdb{$r}) at=19n
  meas tran level_hold_high find v(holdb{$r}) at=39n
  if level_hold_low < 0.9 * supply | level_hold_high > 0.1 * supply
    let wrong_lines = wrong_lines + 1
  end
end
echo "hold lines not at their rail: $&wrong_lines"

* AVERAGE OVER THE LAST 5 NS OF EACH STATE
* Both sentinels are zero, and the chain draws current from its source in each state, so a
* failed measure prints no figure.
let low = 0
let high = 0
meas tran low avg vchain#branch from=15n to=20n
meas tran high avg vchain#branch from=35n to=40n
if low < 0 & high < 0 & wrong_lines = 0 & supply > 0.5
  let low_ua = -1e6 * low
  let high_ua = -1e6 * high
  echo "chain_standby_hold_low_ua = $&low_ua"
  echo "chain_standby_hold_high_ua = $&high_ua"
end
rusage all
.endc

.end
