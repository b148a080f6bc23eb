Row decoder bench: word-line timing and selection into the drawn pixel array

.include lib/ones_xarray.sp

* SUPPLIES
vdrv vdrv 0 {vdd}
vdec vdec 0 {vdd}
vcell vcell 0 {vdd}

* PIN DRIVERS
* Cycles of 10 ns from 5 ns, addressing rows 0, 5, 10, 15, 6 and 9, which move every address
* bit and reach every low and high predecode line. The address moves at the start of each
* cycle and wl_en is high from 4 ns to 7 ns into it.
va0 a0_src 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd})
xbuf_a0 a0 a0_src vdrv 0 sg13g2_buf_2
va1 a1_src 0 pwl(0 0 25n 0 25.1n {vdd} 55n {vdd} 55.1n 0)
xbuf_a1 a1 a1_src vdrv 0 sg13g2_buf_2
va2 a2_src 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0)
xbuf_a2 a2 a2_src vdrv 0 sg13g2_buf_2
va3 a3_src 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd})
xbuf_a3 a3 a3_src vdrv 0 sg13g2_buf_2
ven wl_en_src 0 pwl(0 0 9n 0 9.1n {vdd} 12n {vdd} 12.1n 0 19n 0 19.1n {vdd} 22n {vdd} 22.1n 0 29n 0
+ 29.1n {vdd} 32n {vdd} 32.1n 0 39n 0 39.1n {vdd} 42n {vdd} 42.1n 0 49n 0 49.1n {vdd} 52n {vdd}
+ 52.1n 0 59n 0 59.1n {vdd} 62n {vdd} 62.1n 0)
xbuf_en wl_en wl_en_src vdrv 0 sg13g2_buf_2

* DECODER
xdut a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdec 0 row_decoder

* PIXEL ARRAY LOAD
* Bit lines sit at VDD as after a precharge, and Hold is low, so every electrode is held at VSS.
* Every latch starts at one.
xarray vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell
+ e0_0 e0_1 e0_2 e0_3 e0_4 e0_5 e0_6 e0_7 e0_8 e0_9 e0_10 e0_11 e0_12 e0_13 e0_14 e0_15 e1_0 e1_1
+ e1_2 e1_3 e1_4 e1_5 e1_6 e1_7 e1_8 e1_9 e1_10 e1_11 e1_12 e1_13 e1_14 e1_15 e2_0 e2_1 e2_2 e2_3
+ e2_4 e2_5 e2_6 e2_7 e2_8 e2_9 e2_10 e2_11 e2_12 e2_13 e2_14 e2_15 e3_0 e3_1 e3_2 e3_3 e3_4 e3_5
+ e3_6 e3_7 e3_8 e3_9 e3_10 e3_11 e3_12 e3_13 e3_14 e3_15 e4_0 e4_1 e4_2 e4_3 e4_4 e4_5 e4_6 e4_7
+ e4_8 e4_9 e4_10 e4_11 e4_12 e4_13 e4_14 e4_15 e5_0 e5_1 e5_2 e5_3 e5_4 e5_5 e5_6 e5_7 e5_8 e5_9
+ e5_10 e5_11 e5_12 e5_13 e5_14 e5_15 e6_0 e6_1 e6_2 e6_3 e6_4 e6_5 e6_6 e6_7 e6_8 e6_9 e6_10
+ e6_11 e6_12 e6_13 e6_14 e6_15 e7_0 e7_1 e7_2 e7_3 e7_4 e7_5 e7_6 e7_7 e7_8 e7_9 e7_10 e7_11
+ e7_12 e7_13 e7_14 e7_15 e8_0 e8_1 e8_2 e8_3 e8_4 e8_5 e8_6 e8_7 e8_8 e8_9 e8_10 e8_11 e8_12
+ e8_13 e8_14 e8_15 e9_0 e9_1 e9_2 e9_3 e9_4 e9_5 e9_6 e9_7 e9_8 e9_9 e9_10 e9_11 e9_12 e9_13
+ e9_14 e9_15 e10_0 e10_1 e10_2 e10_3 e10_4 e10_5 e10_6 e10_7 e10_8 e10_9 e10_10 e10_11 e10_12
+ e10_13 e10_14 e10_15 e11_0 e11_1 e11_2 e11_3 e11_4 e11_5 e11_6 e11_7 e11_8 e11_9 e11_10 e11_11
+ e11_12 e11_13 e11_14 e11_15 e12_0 e12_1 e12_2 e12_3 e12_4 e12_5 e12_6 e12_7 e12_8 e12_9 e12_10
+ e12_11 e12_12 e12_13 e12_14 e12_15 e13_0 e13_1 e13_2 e13_3 e13_4 e13_5 e13_6 e13_7 e13_8 e13_9
+ e13_10 e13_11 e13_12 e13_13 e13_14 e13_15 e14_0 e14_1 e14_2 e14_3 e14_4 e14_5 e14_6 e14_7 e14_8
+ e14_9 e14_10 e14_11 e14_12 e14_13 e14_14 e14_15 e15_0 e15_1 e15_2 e15_3 e15_4 e15_5 e15_6 e15_7
+ e15_8 e15_9 e15_10 e15_11 e15_12 e15_13 e15_14 e15_15
+ vcell 0 pixel_array

.options klu noinit

.control
save wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdec
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3
    foreach k 0 1 2 3
      save xarray.xr{$r}q{$c}_xc{$k}_q xarray.xr{$r}q{$c}_xc{$k}_qb
    end
  end
end

* The run starts with uic, because the operating point of 256 latches costs a fifth of the run
* and every latch is set by .ic and checked before the first word line rises. The first 5 ns
* let the decoder settle from its zero start.
tran 10p 65n 0 0.5n uic

* SUPPLY AND SENTINELS
* Every measure starts from -1, which no level or delay here can reach, and is checked after.
let failed = 0
let supply = -1
meas tran supply find v(vdec) at=1n
if supply < 0.5
  let failed = failed + 1
end
let half = 0.5 * supply
let tenth = 0.1 * supply

* STARTING STATE
* Every latch must hold its one before the first word line rises.
let start_bad = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3
    foreach k 0 1 2 3
      let cell_q = -1
      let cell_qb = -1
      meas tran cell_q find v(xarray.xr{$r}q{$c}_xc{$k}_q) at=8.5n
      meas tran cell_qb find v(xarray.xr{$r}q{$c}_xc{$k}_qb) at=8.5n
      if cell_q < -0.5 | cell_qb < -0.5 | cell_q - cell_qb < 0.9 * supply
        let start_bad = start_bad + 1
      end
    end
  end
end

* ADDRESSES 0 5 10 15 6 9
* The addressed word line must rise and fall with wl_en, and every other word line stays
* under 0.1 VDD for the whole cycle, address changes included.
let rise_worst = 0
let fall_worst = 0
let off_worst = 0
let others_high = 0
let k = 0
foreach row 0 5 10 15 6 9
  let cycle = 5n + 10n * k
  let rise_from = cycle + 3.5n
  let fall_from = cycle + 6.5n
  let cycle_end = cycle + 10n
  let rise = -1
  let fall = -1
  let off = -1
  meas tran rise trig v(wl_en) val=$&half rise=1 td=$&rise_from targ v(wl$row) val=$&half rise=1 td=$&rise_from
  meas tran fall trig v(wl_en) val=$&half fall=1 td=$&fall_from targ v(wl$row) val=$&half fall=1 td=$&fall_from
  meas tran off trig v(wl_en) val=$&half fall=1 td=$&fall_from targ v(wl$row) val=$&tenth fall=1 td=$&fall_from
  if rise < 0 | fall < 0 | off < 0
    let failed = failed + 1
  end
  if rise > rise_worst
    let rise_worst = rise
  end
  if fall > fall_worst
    let fall_worst = fall
  end
  if off > off_worst
    let off_worst = off
  end
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $r <> $row
      let peak = -1
      meas tran peak max v(wl$r) from=$&cycle to=$&cycle_end
      if peak < -0.5
        let failed = failed + 1
      end
      if peak > tenth
        let others_high = others_high + 1
      end
    end
  end
  let k = k + 1
end

* FIGURES
if start_bad = 0 & failed = 0
  let rise_ns = rise_worst * 1e9
  let fall_ns = fall_worst * 1e9
  let off_ns = off_worst * 1e9
  echo "wl_delay_ns = $&rise_ns"
  echo "wl_fall_ns = $&fall_ns"
  echo "wl_off_ns = $&off_ns"
  echo "other_wl_high = $&others_high"
else
  echo "starting state not proven or a measure failed, so no figures"
end
rusage all
.endc

.end
