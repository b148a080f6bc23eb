Hold edge to the last row, all ones

.include ../ip/pixel_tile.sp
.include lib/tile_fixture.sp
.include lib/ones_xtile.sp

* SUPPLIES
vtile vdd 0 {vdd}
vdrive drive 0 {vdd}
vcom_dac vcom_dac 0 {vito}
rcom vcom_dac vcom 50

* HOLD EDGE
vhold_src hold_src 0 pwl(0 0 2n 0 2.1n {vdd})
xbuf_hold hold hold_src drive 0 sg13g2_buf_2

* TILE
xtile vdd 0 a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7
+ q8 q9 q10 q11 q12 q13 q14 q15 pre_n wl_en we sae hold e0_0 e0_1 e0_2 e0_3 e0_4 e0_5 e0_6 e0_7 e0_8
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
+ e15_4 e15_5 e15_6 e15_7 e15_8 e15_9 e15_10 e15_11 e15_12 e15_13 e15_14 e15_15 pixel_tile
xrest a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 pre_n wl_en we sae q0 q1 q2
+ q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 drive 0 pins_at_rest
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

.options klu noinit

* STARTING STATE
* The common electrode starts at its level. Under uic it would otherwise step from 0 V to vito
* through the 50 ohm source at t = 0 and kick every electrode by about 1.5 V.
.ic v(vcom_dac)={vito} v(vcom)={vito}

.control
save v(hold) v(vdd) v(vcom) v(vcom_dac)
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xtile.holdb{$r})
end
save v(e15_0) v(e15_1) v(e15_2) v(e15_3) v(e15_4) v(e15_5) v(e15_6) v(e15_7) v(e15_8) v(e15_9) v(e15_10) v(e15_11) v(e15_12) v(e15_13) v(e15_14) v(e15_15)
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3
    foreach k 0 1 2 3
      save v(xtile.xcore.xarray.xr{$r}q{$c}_xc{$k}_q) v(xtile.xcore.xarray.xr{$r}q{$c}_xc{$k}_qb)
    end
  end
end
tran 50p 12n uic

* ROW EDGES FOR THE DATASHEET
wrdata hold_rows.txt v(hold) v(xtile.holdb0) v(xtile.holdb1) v(xtile.holdb2) v(xtile.holdb3) v(xtile.holdb4) v(xtile.holdb5) v(xtile.holdb6) v(xtile.holdb7) v(xtile.holdb8) v(xtile.holdb9) v(xtile.holdb10) v(xtile.holdb11) v(xtile.holdb12) v(xtile.holdb13) v(xtile.holdb14) v(xtile.holdb15) v(e15_0)

* LATCH STATE BEFORE THE EDGE
* A latch counts as bad unless it holds the ones that the bench set, which also catches one that
* resolved to zero on its own. Each sentinel starts at zero, so a failed measure counts as bad too.
let supply = 0
meas tran supply find v(vdd) at=1.95n
let bad = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3
    foreach k 0 1 2 3
      let vq = 0
      let vqb = 0
      meas tran vq find v(xtile.xcore.xarray.xr{$r}q{$c}_xc{$k}_q) at=1.95n
      meas tran vqb find v(xtile.xcore.xarray.xr{$r}q{$c}_xc{$k}_qb) at=1.95n
      if vq - vqb <= 0.9 * supply
        let bad = bad + 1
      end
    end
  end
end
echo "latches not holding ones: $&bad"

* ELECTRODES AND VCOM BEFORE THE EDGE
* Every row-15 electrode must sit below 0.1 VDD over the last 0.45 ns before the Hold source moves,
* and VCOM within 10 mV of its source. Sentinels start at failing levels.
let low = 0.1 * supply
let electrodes_high = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let v_el = supply
  meas tran v_el max v(e15_{$c}) from=1.5n to=1.95n
  if v_el >= low
    let electrodes_high = electrodes_high + 1
  end
end
echo "row-15 electrodes not at VSS: $&electrodes_high"
let vcom_level = 0
let vcom_source = 1
meas tran vcom_level find v(vcom) at=1.95n
meas tran vcom_source find v(vcom_dac) at=1.95n
let vcom_off = abs(vcom_level - vcom_source)
let vcom_moved = 0
if vcom_off > 0.01
  let vcom_moved = 1
end
echo "vcom away from its source: $&vcom_moved"

* EDGE TIMES
let half = 0.5 * supply
let high = 0.9 * supply
let missing = 0
let t_pin = -1
let t_row0 = -1
let t_row15 = -1
meas tran t_pin when v(hold)=$&half rise=1 from=1.95n
meas tran t_row0 when v(xtile.holdb0)=$&half fall=1 from=1.95n
meas tran t_row15 when v(xtile.holdb15)=$&half fall=1 from=1.95n
if t_pin < 0 | t_row0 < 0 | t_row15 < 0
  let missing = missing + 1
end
let t_last = -1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_el = -1
  meas tran t_el when v(e15_{$c})=$&high rise=1 from=1.95n
  if t_el < 0
    let missing = missing + 1
  end
  if t_el > t_last
    let t_last = t_el
  end
end
echo "measures failed: $&missing"

if bad = 0 & electrodes_high = 0 & vcom_moved = 0 & missing = 0 & supply > 0.5
  let last_row = (t_last - t_pin) * 1e9
  let first_row = (t_row0 - t_pin) * 1e9
  let stage = (t_row15 - t_row0) * 1e9 / 15
  let electrode = (t_last - t_row15) * 1e9
  echo "last_row_t90_ns = $&last_row"
  echo "first_row_ns = $&first_row"
  echo "stage_delay_ns = $&stage"
  echo "electrode_t90_ns = $&electrode"
end
rusage all
.endc

.end
