Hold stage between its neighbours in the chain, each driving a drawn pixel row

.include lib/tile_fixture.sp
.include lib/ones_xarray.sp

* SUPPLIES
* The stage and array supply is named vpwr, because a node named vdd at the end of the long array
* line is read as the parameter {vdd}.
vtile vpwr 0 {vdd}
vdrive drive 0 {vdd}
vcom_dac vcom_dac 0 {vito}
rcom vcom_dac vcom 50

* HOLD EDGES
* Hold rises at 3 ns and falls at 8 ns. The stage ahead of the one measured gives its input the
* slope that it has in the chain.
vhold hold_src 0 pwl(0 0 3n 0 3.1n {vdd} 8n {vdd} 8.1n 0)
xbuf_hold hold hold_src drive 0 sg13g2_buf_2

* STAGES
xahead hold hin holdb0 vpwr 0 hold_stage
xdut hin hout holdb1 vpwr 0 hold_stage
xnext hout tail holdb2 vpwr 0 hold_stage

* ARRAY AND LIQUID-CRYSTAL LOADS
* Rows 0 to 2 take their holdb from the stages and the other rows stay blanked. Word lines are
* low and bit lines at VDD. Every latch starts at one.
xarray vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 holdb0 holdb1 holdb2 vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr e0_0
+ e0_1 e0_2 e0_3 e0_4 e0_5 e0_6 e0_7 e0_8 e0_9 e0_10 e0_11 e0_12 e0_13 e0_14 e0_15 e1_0 e1_1 e1_2
+ e1_3 e1_4 e1_5 e1_6 e1_7 e1_8 e1_9 e1_10 e1_11 e1_12 e1_13 e1_14 e1_15 e2_0 e2_1 e2_2 e2_3 e2_4
+ e2_5 e2_6 e2_7 e2_8 e2_9 e2_10 e2_11 e2_12 e2_13 e2_14 e2_15 e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6
+ e3_7 e3_8 e3_9 e3_10 e3_11 e3_12 e3_13 e3_14 e3_15 e4_0 e4_1 e4_2 e4_3 e4_4 e4_5 e4_6 e4_7 e4_8
+ e4_9 e4_10 e4_11 e4_12 e4_13 e4_14 e4_15 e5_0 e5_1 e5_2 e5_3 e5_4 e5_5 e5_6 e5_7 e5_8 e5_9 e5_10
+ e5_11 e5_12 e5_13 e5_14 e5_15 e6_0 e6_1 e6_2 e6_3 e6_4 e6_5 e6_6 e6_7 e6_8 e6_9 e6_10 e6_11 e6_12
+ e6_13 e6_14 e6_15 e7_0 e7_1 e7_2 e7_3 e7_4 e7_5 e7_6 e7_7 e7_8 e7_9 e7_10 e7_11 e7_12 e7_13 e7_14
+ e7_15 e8_0 e8_1 e8_2 e8_3 e8_4 e8_5 e8_6 e8_7 e8_8 e8_9 e8_10 e8_11 e8_12 e8_13 e8_14 e8_15 e9_0
+ e9_1 e9_2 e9_3 e9_4 e9_5 e9_6 e9_7 e9_8 e9_9 e9_10 e9_11 e9_12 e9_13 e9_14 e9_15 e10_0 e10_1 e10_2
+ e10_3 e10_4 e10_5 e10_6 e10_7 e10_8 e10_9 e10_10 e10_11 e10_12 e10_13 e10_14 e10_15 e11_0 e11_1
+ e11_2 e11_3 e11_4 e11_5 e11_6 e11_7 e11_8 e11_9 e11_10 e11_11 e11_12 e11_13 e11_14 e11_15 e12_0
+ e12_1 e12_2 e12_3 e12_4 e12_5 e12_6 e12_7 e12_8 e12_9 e12_10 e12_11 e12_12 e12_13 e12_14 e12_15
+ e13_0 e13_1 e13_2 e13_3 e13_4 e13_5 e13_6 e13_7 e13_8 e13_9 e13_10 e13_11 e13_12 e13_13 e13_14
+ e13_15 e14_0 e14_1 e14_2 e14_3 e14_4 e14_5 e14_6 e14_7 e14_8 e14_9 e14_10 e14_11 e14_12 e14_13
+ e14_14 e14_15 e15_0 e15_1 e15_2 e15_3 e15_4 e15_5 e15_6 e15_7 e15_8 e15_9 e15_10 e15_11 e15_12
+ e15_13 e15_14 e15_15 vpwr 0 pixel_array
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
.ic v(vcom_dac)={vito} v(vcom)={vito}
.ic v(holdb0)={vdd} v(holdb1)={vdd} v(holdb2)={vdd} v(hin)=0 v(hout)=0 v(tail)=0

.control
save v(hold) v(hin) v(hout) v(tail) v(holdb0) v(holdb1) v(holdb2) v(vpwr)
foreach r 0 1 2
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(e{$r}_{$c})
  end
end
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3
    foreach k 0 1 2 3
      save v(xarray.xr{$r}q{$c}_xc{$k}_q) v(xarray.xr{$r}q{$c}_xc{$k}_qb)
    end
  end
end
tran 20p 12n 0 0.1n uic

* STARTING STATE
* Each sentinel starts at a failing value, so a failed measure counts as a failure.
let supply = 0
meas tran supply find v(vpwr) at=2.9n
let bad = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3
    foreach k 0 1 2 3
      let vq = 0
      let vqb = 0
      meas tran vq find v(xarray.xr{$r}q{$c}_xc{$k}_q) at=2.9n
      meas tran vqb find v(xarray.xr{$r}q{$c}_xc{$k}_qb) at=2.9n
      if vq - vqb <= 0.9 * supply
        let bad = bad + 1
      end
    end
  end
end
echo "latches not holding ones: $&bad"

* The chain must rest with Hold low: every holdb high, hin and hout low, electrodes low.
let low = 0.1 * supply
let resting = 0
foreach node hin hout tail
  let level = supply
  meas tran level max v($node) from=2.4n to=2.9n
  if level >= low
    let resting = resting + 1
  end
end
foreach r 0 1 2
  let level = 0
  meas tran level min v(holdb$r) from=2.4n to=2.9n
  if level <= supply - low
    let resting = resting + 1
  end
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = supply
    meas tran level max v(e{$r}_{$c}) from=2.4n to=2.9n
    if level >= low
      let resting = resting + 1
    end
  end
end
echo "chain nodes away from rest: $&resting"

* EDGE TIMES
let half = 0.5 * supply
let high = 0.9 * supply
let missing = 0
let in_rise = -1
let out_rise = -1
let row_fall = -1
let in_fall = -1
let out_fall = -1
meas tran in_rise when v(hin)=$&half rise=1 from=2.9n
meas tran out_rise when v(hout)=$&half rise=1 from=2.9n
meas tran row_fall when v(holdb1)=$&half fall=1 from=2.9n
meas tran in_fall when v(hin)=$&half fall=1 from=7.9n
meas tran out_fall when v(hout)=$&half fall=1 from=7.9n
if in_rise < 0 | out_rise < 0 | row_fall < 0 | in_fall < 0 | out_fall < 0
  let missing = missing + 1
end
let t_last = -1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_el = -1
  meas tran t_el when v(e1_{$c})=$&high rise=1 from=2.9n
  if t_el < 0
    let missing = missing + 1
  end
  if t_el > t_last
    let t_last = t_el
  end
end
echo "measures failed: $&missing"

* FIGURES
* The rising edge is the timed one. The fall and the row's own figures are printed for the
* design notes.
if bad = 0 & resting = 0 & missing = 0 & supply > 0.5
  let stage = (out_rise - in_rise) * 1e9
  let stage_fall = (out_fall - in_fall) * 1e9
  let row = (row_fall - in_rise) * 1e9
  let electrode = (t_last - row_fall) * 1e9
  echo "stage_delay_ns = $&stage"
  echo "stage_fall_ns = $&stage_fall"
  echo "holdb_fall_ns = $&row"
  echo "electrode_t90_ns = $&electrode"
else
  echo "starting state not proven or a measure failed, so no figures"
end
rusage all
.endc

.end
