Bank select bench: wl_en through bank_select to the addressed bank's word line, idle banks still

* SUPPLIES
vdrv vdrv 0 {vdd}
vbank vbank 0 {vdd}
vdec vdec 0 {vdd}
vcell vcell 0 {vdd}

* PIN DRIVERS
* Cycles of 10 ns from 5 ns, addressing rows 0, 21, 42, 63, 54 and 25, which visit every bank,
* move every address bit and change bank in all but one step. The address moves at the start
* of each cycle, pre_n is low for its first 3 ns, wl_en is high from 4 ns to 7 ns and sae from
* 7.5 ns to 9.5 ns. we is high in the first three cycles.
va0 a0_src 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd})
xbuf_a0 a0 a0_src vdrv 0 sg13g2_buf_2
va1 a1_src 0 pwl(0 0 25n 0 25.1n {vdd} 55n {vdd} 55.1n 0)
xbuf_a1 a1 a1_src vdrv 0 sg13g2_buf_2
va2 a2_src 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0)
xbuf_a2 a2 a2_src vdrv 0 sg13g2_buf_2
va3 a3_src 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd})
xbuf_a3 a3 a3_src vdrv 0 sg13g2_buf_2
va4 a4_src 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd})
xbuf_a4 a4 a4_src vdrv 0 sg13g2_buf_2
va5 a5_src 0 pwl(0 0 25n 0 25.1n {vdd} 55n {vdd} 55.1n 0)
xbuf_a5 a5 a5_src vdrv 0 sg13g2_buf_2
ven wl_en_src 0 pwl(0 0 9n 0 9.1n {vdd} 12n {vdd} 12.1n 0 19n 0 19.1n {vdd} 22n {vdd} 22.1n 0 29n 0
+ 29.1n {vdd} 32n {vdd} 32.1n 0 39n 0 39.1n {vdd} 42n {vdd} 42.1n 0 49n 0 49.1n {vdd} 52n {vdd}
+ 52.1n 0 59n 0 59.1n {vdd} 62n {vdd} 62.1n 0)
xbuf_en wl_en wl_en_src vdrv 0 sg13g2_buf_2
vpre pre_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 8n 0 8.1n {vdd} 15n {vdd} 15.1n 0 18n 0 18.1n {vdd} 25n {vdd}
+ 25.1n 0 28n 0 28.1n {vdd} 35n {vdd} 35.1n 0 38n 0 38.1n {vdd} 45n {vdd} 45.1n 0 48n 0 48.1n {vdd}
+ 55n {vdd} 55.1n 0 58n 0 58.1n {vdd})
xbuf_pre pre_n pre_src vdrv 0 sg13g2_buf_2
vwe we_src 0 pwl(0 0 5n 0 5.1n {vdd} 35n {vdd} 35.1n 0)
xbuf_we we we_src vdrv 0 sg13g2_buf_2
vsae sae_src 0 pwl(0 0 12.5n 0 12.6n {vdd} 14.5n {vdd} 14.6n 0 22.5n 0 22.6n {vdd} 24.5n {vdd} 24.6n 0
+ 32.5n 0 32.6n {vdd} 34.5n {vdd} 34.6n 0 42.5n 0 42.6n {vdd} 44.5n {vdd} 44.6n 0 52.5n 0 52.6n {vdd}
+ 54.5n {vdd} 54.6n 0 62.5n 0 62.6n {vdd} 64.5n {vdd} 64.6n 0)
xbuf_sae sae sae_src vdrv 0 sg13g2_buf_2

* BANK SELECT
* Every d pin is high, every upper sense amplifier holds 0 and every lower one 1, so each q
* shows the strip that the output latch selects.
xdut a0 a1 a2 a3 a4 a5 wl_en pre_n we sae vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv
+ vdrv vdrv vdrv vdrv vdrv q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 a0_bank0 a1_bank0
+ wl_en_bank0 a0_bank1 a1_bank1 wl_en_bank1 a0_bank2 a1_bank2 wl_en_bank2 a0_bank3 a1_bank3
+ wl_en_bank3 a2_banks a3_banks pre_n_upper we_upper sae_upper pre_n_lower we_lower sae_lower
+ d_upper0 d_upper1 d_upper2 d_upper3 d_upper4 d_upper5 d_upper6 d_upper7 d_upper8 d_upper9
+ d_upper10 d_upper11 d_upper12 d_upper13 d_upper14 d_upper15 d_lower0 d_lower1 d_lower2 d_lower3
+ d_lower4 d_lower5 d_lower6 d_lower7 d_lower8 d_lower9 d_lower10 d_lower11 d_lower12 d_lower13
+ d_lower14 d_lower15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbank vbank vbank vbank vbank vbank vbank
+ vbank vbank vbank vbank vbank vbank vbank vbank vbank vbank 0 bank_select

* LINES TO THE BANKS
* Bank k's decoder inputs sit about 40 + 72 k um down the decoder column, at 0.17 fF/um. The
* shared a2 and a3 lines run the whole column.
xline_a0_bank0 a0_bank0 0 cparasitic c=6.8f
xline_a1_bank0 a1_bank0 0 cparasitic c=6.8f
xline_wl_en_bank0 wl_en_bank0 0 cparasitic c=6.8f
xline_a0_bank1 a0_bank1 0 cparasitic c=19.0f
xline_a1_bank1 a1_bank1 0 cparasitic c=19.0f
xline_wl_en_bank1 wl_en_bank1 0 cparasitic c=19.0f
xline_a0_bank2 a0_bank2 0 cparasitic c=31.3f
xline_a1_bank2 a1_bank2 0 cparasitic c=31.3f
xline_wl_en_bank2 wl_en_bank2 0 cparasitic c=31.3f
xline_a0_bank3 a0_bank3 0 cparasitic c=43.5f
xline_a1_bank3 a1_bank3 0 cparasitic c=43.5f
xline_wl_en_bank3 wl_en_bank3 0 cparasitic c=43.5f
xline_a2 a2_banks 0 cparasitic c=50f
xline_a3 a3_banks 0 cparasitic c=50f

* STRIP LINES
* The upper strip's lines run along its 16 cells, the lower strip's also down the column. The
* 16 input gates on each are lumped with the wire.
xline_pre_upper pre_n_upper 0 cparasitic c=25f
xline_we_upper we_upper 0 cparasitic c=25f
xline_sae_upper sae_upper 0 cparasitic c=25f
xline_pre_lower pre_n_lower 0 cparasitic c=75f
xline_we_lower we_lower 0 cparasitic c=75f
xline_sae_lower sae_lower 0 cparasitic c=75f
xline_d_upper0 d_upper0 0 cparasitic c=12f
xline_d_lower0 d_lower0 0 cparasitic c=55f

* ROW DECODERS
xdec0 a0_bank0 a1_bank0 a2_banks a3_banks wl_en_bank0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ wl11 wl12 wl13 wl14 wl15 vdec 0 row_decoder
xdec1 a0_bank1 a1_bank1 a2_banks a3_banks wl_en_bank1 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24
+ wl25 wl26 wl27 wl28 wl29 wl30 wl31 vdec 0 row_decoder
xdec2 a0_bank2 a1_bank2 a2_banks a3_banks wl_en_bank2 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40
+ wl41 wl42 wl43 wl44 wl45 wl46 wl47 vdec 0 row_decoder
xdec3 a0_bank3 a1_bank3 a2_banks a3_banks wl_en_bank3 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56
+ wl57 wl58 wl59 wl60 wl61 wl62 wl63 vdec 0 row_decoder

* WORD-LINE LOADS
* Each word line carries the drawn array's 19.4 fF of wiring and 32 access gates, half of them
* with both ends at VDD and half with one end at VSS, as in a row of ones after a precharge.
.subckt wl_load wl vcell vss
xwire wl vss cparasitic c=19.4f
xhigh vcell wl vcell vss sg13_lv_nmos w=2.4u l=0.13u
xlow vss wl vss vss sg13_lv_nmos w=2.4u l=0.13u
.ends wl_load

.subckt bank_load wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vcell vss
xr0 wl0 vcell vss wl_load
xr1 wl1 vcell vss wl_load
xr2 wl2 vcell vss wl_load
xr3 wl3 vcell vss wl_load
xr4 wl4 vcell vss wl_load
xr5 wl5 vcell vss wl_load
xr6 wl6 vcell vss wl_load
xr7 wl7 vcell vss wl_load
xr8 wl8 vcell vss wl_load
xr9 wl9 vcell vss wl_load
xr10 wl10 vcell vss wl_load
xr11 wl11 vcell vss wl_load
xr12 wl12 vcell vss wl_load
xr13 wl13 vcell vss wl_load
xr14 wl14 vcell vss wl_load
xr15 wl15 vcell vss wl_load
.ends bank_load

xload0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vcell 0 bank_load
xload1 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 vcell 0
+ bank_load
xload2 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 vcell 0
+ bank_load
xload3 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 vcell 0
+ bank_load

.options klu

.control
save wl_en a5 pre_n_upper pre_n_lower we_upper we_lower sae_upper sae_lower d_upper0 d_lower0 q0 vbank
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  save wl{$r}
end
foreach b 0 1 2 3
  foreach n 0 1 2 3
    save xdec{$b}.pl{$n} xdec{$b}.ph{$n}
  end
end

* The first 5 ns let the decoders settle from the operating point.
tran 10p 65n 0 0.5n

* SUPPLY AND SENTINELS
* Every measure starts from -1, which no level or delay here can reach, and is checked after.
let failed = 0
let supply = -1
meas tran supply find v(vbank) at=1n
if supply < 0.5
  let failed = failed + 1
end
let half = 0.5 * supply
let tenth = 0.1 * supply
let high = 0.9 * supply

* CYCLES
* The addressed word line must rise and fall with wl_en, and every other word line stays under
* 0.1 VDD for the whole cycle. The predecode lines of a bank addressed neither in this cycle nor
* in the one before stay within 0.1 VDD of their level for the whole cycle. The bank addressed
* last returns its low predecode lines to rest, and its high ones stay under 0.1 VDD.
let rise_worst = 0
let fall_worst = 0
let others_high = 0
let idle_moves = 0
let strip_errors = 0
let last_upper = -1
let last_bank = -1
let k = 0
foreach row 0 21 42 63 54 25
  let cycle = 5n + 10n * k
  let rise_from = cycle + 3.5n
  let fall_from = cycle + 6.5n
  let cycle_end = cycle + 10n
  let bank = floor($row / 16)
  let upper = 1
  if bank > 1.5
    let upper = 0
  end

  let rise = -1
  let fall = -1
  meas tran rise trig v(wl_en) val=$&half rise=1 td=$&rise_from targ v(wl$row) val=$&half rise=1 td=$&rise_from
  meas tran fall trig v(wl_en) val=$&half fall=1 td=$&fall_from targ v(wl$row) val=$&half fall=1 td=$&fall_from
  if rise < 0 | fall < 0
    let failed = failed + 1
  end
  if rise > rise_worst
    let rise_worst = rise
  end
  if fall > fall_worst
    let fall_worst = fall
  end

  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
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

  foreach b 0 1 2 3
    if $b <> bank
      foreach n 0 1 2 3
        if $b <> last_bank
          let top = -1
          let bottom = -1
          meas tran top max v(xdec{$b}.pl{$n}) from=$&cycle to=$&cycle_end
          meas tran bottom min v(xdec{$b}.pl{$n}) from=$&cycle to=$&cycle_end
          if top < -0.5 | bottom < -0.5
            let failed = failed + 1
          end
          if top - bottom > tenth
            let idle_moves = idle_moves + 1
          end
        end
        let top = -1
        meas tran top max v(xdec{$b}.ph{$n}) from=$&cycle to=$&cycle_end
        if top < -0.5
          let failed = failed + 1
        end
        if top > tenth
          let idle_moves = idle_moves + 1
        end
      end
    end
  end

  * STRIPS
  * The idle strip keeps pre_n high and we and sae low from 1.5 ns into the cycle, since a5
  * and pre_n change together. The addressed strip follows the pins. q shows the strip of the last
  * read until this read's sae rises.
  let idle_pre = -1
  let idle_we = -1
  let idle_sae = -1
  let busy_pre = -1
  let busy_we = -1
  let busy_sae = -1
  let upper_d = -1
  let lower_d = -1
  let q_before = -1
  let q_after = -1
  let early = cycle + 1.5n
  let precharging = cycle + 2.5n
  let writing = cycle + 4n
  let before_sae = cycle + 7.4n
  let sensing = cycle + 9.3n
  if upper > 0.5
    meas tran idle_pre min v(pre_n_lower) from=$&early to=$&cycle_end
    meas tran idle_we max v(we_lower) from=$&early to=$&cycle_end
    meas tran idle_sae max v(sae_lower) from=$&early to=$&cycle_end
    meas tran busy_pre find v(pre_n_upper) at=$&precharging
    meas tran busy_we find v(we_upper) at=$&writing
    meas tran busy_sae find v(sae_upper) at=$&sensing
  else
    meas tran idle_pre min v(pre_n_upper) from=$&early to=$&cycle_end
    meas tran idle_we max v(we_upper) from=$&early to=$&cycle_end
    meas tran idle_sae max v(sae_upper) from=$&early to=$&cycle_end
    meas tran busy_pre find v(pre_n_lower) at=$&precharging
    meas tran busy_we find v(we_lower) at=$&writing
    meas tran busy_sae find v(sae_lower) at=$&sensing
  end
  meas tran upper_d find v(d_upper0) at=$&writing
  meas tran lower_d find v(d_lower0) at=$&writing
  meas tran q_before find v(q0) at=$&before_sae
  meas tran q_after find v(q0) at=$&sensing
  if idle_pre < -0.5 | idle_we < -0.5 | idle_sae < -0.5 | busy_pre < -0.5 | busy_we < -0.5
    let failed = failed + 1
  end
  if busy_sae < -0.5 | upper_d < -0.5 | lower_d < -0.5 | q_before < -0.5 | q_after < -0.5
    let failed = failed + 1
  end
  if idle_pre < high | idle_we > tenth | idle_sae > tenth | busy_pre > tenth | busy_sae < high
    let strip_errors = strip_errors + 1
  end
  if k < 2.5 & busy_we < high | k > 2.5 & busy_we > tenth
    let strip_errors = strip_errors + 1
  end
  if upper_d < high | upper > 0.5 & lower_d > tenth | upper < 0.5 & lower_d < high
    let strip_errors = strip_errors + 1
  end
  if upper > 0.5 & q_after > tenth | upper < 0.5 & q_after < high
    let strip_errors = strip_errors + 1
  end
  if last_upper > 0.5 & q_before > tenth | last_upper > -0.5 & last_upper < 0.5 & q_before < high
    let strip_errors = strip_errors + 1
  end
  let last_upper = upper
  let last_bank = bank
  let k = k + 1
end

* FIGURES
* The delay is printed only when no other bank moved and both strips were gated correctly.
if failed = 0
  echo "other_wl_high = $&others_high"
  echo "idle_bank_moves = $&idle_moves"
  echo "strip_errors = $&strip_errors"
end
if failed = 0 & others_high = 0 & idle_moves = 0 & strip_errors = 0
  let rise_ns = rise_worst * 1e9
  let fall_ns = fall_worst * 1e9
  echo "wl_delay_ns = $&rise_ns"
  echo "wl_fall_ns = $&fall_ns"
else
  echo "a measure failed or the selection was wrong, so no delay"
end
rusage all
.endc

.end
