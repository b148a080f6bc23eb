column bench: precharge charge of a write cycle, and writes and reads through one column

.include ../ip/pixel9t.sp
.include ../ip/col_ctrl.sp

* SUPPLIES
vdrv vdrv 0 {vdd}
vctrl vctrl 0 {vdd}
vcolio vcolio 0 {vdd}
vsense vsense 0 {vdd}
vcell vcell 0 {vdd}
vcom vcom 0 {vito}

* PIN DRIVERS
* Cycles of 20 ns from 20 ns: idle, write row 15 to 1, write row 0 to 0, write row 0 to 1, read row 0,
* write row 15 to 0, read row 15, read row 0. The pulse at 0 ns loads the data latch, which the
* operating point leaves at random. we stays low until 40 ns, so both bit lines start the first two
* measured pulses at VDD.
vpre pre_n_src 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0 5n 0 5.1n {vdd} 20n {vdd} 20.1n 0 25n 0 25.1n {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd}
+ 60n {vdd} 60.1n 0 65n 0 65.1n {vdd} 80n {vdd} 80.1n 0 85n 0 85.1n {vdd} 100n {vdd} 100.1n 0 105n 0 105.1n {vdd}
+ 120n {vdd} 120.1n 0 125n 0 125.1n {vdd} 140n {vdd} 140.1n 0 145n 0 145.1n {vdd} 160n {vdd} 160.1n 0 165n 0 165.1n {vdd})
xbuf_pre pre_n pre_n_src vdrv 0 sg13g2_buf_2
vwe we_src 0 pwl(0 0 40n 0 40.1n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0)
xbuf_we we we_src vdrv 0 sg13g2_buf_2
vd d_src 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0)
xbuf_d d d_src vdrv 0 sg13g2_buf_2
xbuf_d1 d1 d_src vdrv 0 sg13g2_buf_2
xbuf_d2 d2 d_src vdrv 0 sg13g2_buf_2
xbuf_d3 d3 d_src vdrv 0 sg13g2_buf_2
xbuf_d4 d4 d_src vdrv 0 sg13g2_buf_2
xbuf_d5 d5 d_src vdrv 0 sg13g2_buf_2
xbuf_d6 d6 d_src vdrv 0 sg13g2_buf_2
xbuf_d7 d7 d_src vdrv 0 sg13g2_buf_2
xbuf_d8 d8 d_src vdrv 0 sg13g2_buf_2
xbuf_d9 d9 d_src vdrv 0 sg13g2_buf_2
xbuf_d10 d10 d_src vdrv 0 sg13g2_buf_2
xbuf_d11 d11 d_src vdrv 0 sg13g2_buf_2
xbuf_d12 d12 d_src vdrv 0 sg13g2_buf_2
xbuf_d13 d13 d_src vdrv 0 sg13g2_buf_2
xbuf_d14 d14 d_src vdrv 0 sg13g2_buf_2
xbuf_d15 d15 d_src vdrv 0 sg13g2_buf_2
vwl0 wl0_src 0 pwl(0 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0
+ 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0 170n 0 170.1n {vdd} 175n {vdd} 175.1n 0)
xbuf_wl0 wl0 wl0_src vdrv 0 sg13g2_buf_2
vwl15 wl15_src 0 pwl(0 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0 130n 0 130.1n {vdd} 135n {vdd} 135.1n 0
+ 150n 0 150.1n {vdd} 155n {vdd} 155.1n 0)
xbuf_wl15 wl15 wl15_src vdrv 0 sg13g2_buf_2
vsae sae_src 0 pwl(0 0 115n 0 115.1n {vdd} 120n {vdd} 120.1n 0 155n 0 155.1n {vdd} 160n {vdd} 160.1n 0
+ 175n 0 175.1n {vdd} 180n {vdd} 180.1n 0)
xbuf_sae sae sae_src vdrv 0 sg13g2_buf_2

* COLUMNS
* The generator and the 16 columns as they sit in the tile. Column 0 carries the pixels and the
* sense amplifier. Every other column writes the same data into a fixture of the extracted
* bit-line capacitance (bitline_cap_ff of the drawn column at tt). The four col_io_gap fillers carry
* 7.2 um of each control track, which no listed cell extracts, taken at the 0.3 fF/um of the
* drawn col_io's wen track.
xctrl pre_n we pch_g pch_gb wen vctrl 0 col_ctrl
xcolio bl blb pch_g pch_gb wen d vcolio 0 col_io
xsense bl blb sae q vsense 0 sense_amp
xreader q_out q vdrv 0 sg13g2_buf_2
xgap_pch_g pch_g 0 cparasitic c=2.1f
xgap_pch_gb pch_gb 0 cparasitic c=2.1f
xgap_wen wen 0 cparasitic c=2.1f
xcolio1 bl1 blb1 pch_g pch_gb wen d1 vcolio 0 col_io
cfix_bl1 bl1 0 18.6f
cfix_blb1 blb1 0 18.6f
xcolio2 bl2 blb2 pch_g pch_gb wen d2 vcolio 0 col_io
cfix_bl2 bl2 0 18.6f
cfix_blb2 blb2 0 18.6f
xcolio3 bl3 blb3 pch_g pch_gb wen d3 vcolio 0 col_io
cfix_bl3 bl3 0 18.6f
cfix_blb3 blb3 0 18.6f
xcolio4 bl4 blb4 pch_g pch_gb wen d4 vcolio 0 col_io
cfix_bl4 bl4 0 18.6f
cfix_blb4 blb4 0 18.6f
xcolio5 bl5 blb5 pch_g pch_gb wen d5 vcolio 0 col_io
cfix_bl5 bl5 0 18.6f
cfix_blb5 blb5 0 18.6f
xcolio6 bl6 blb6 pch_g pch_gb wen d6 vcolio 0 col_io
cfix_bl6 bl6 0 18.6f
cfix_blb6 blb6 0 18.6f
xcolio7 bl7 blb7 pch_g pch_gb wen d7 vcolio 0 col_io
cfix_bl7 bl7 0 18.6f
cfix_blb7 blb7 0 18.6f
xcolio8 bl8 blb8 pch_g pch_gb wen d8 vcolio 0 col_io
cfix_bl8 bl8 0 18.6f
cfix_blb8 blb8 0 18.6f
xcolio9 bl9 blb9 pch_g pch_gb wen d9 vcolio 0 col_io
cfix_bl9 bl9 0 18.6f
cfix_blb9 blb9 0 18.6f
xcolio10 bl10 blb10 pch_g pch_gb wen d10 vcolio 0 col_io
cfix_bl10 bl10 0 18.6f
cfix_blb10 blb10 0 18.6f
xcolio11 bl11 blb11 pch_g pch_gb wen d11 vcolio 0 col_io
cfix_bl11 bl11 0 18.6f
cfix_blb11 blb11 0 18.6f
xcolio12 bl12 blb12 pch_g pch_gb wen d12 vcolio 0 col_io
cfix_bl12 bl12 0 18.6f
cfix_blb12 blb12 0 18.6f
xcolio13 bl13 blb13 pch_g pch_gb wen d13 vcolio 0 col_io
cfix_bl13 bl13 0 18.6f
cfix_blb13 blb13 0 18.6f
xcolio14 bl14 blb14 pch_g pch_gb wen d14 vcolio 0 col_io
cfix_bl14 bl14 0 18.6f
cfix_blb14 blb14 0 18.6f
xcolio15 bl15 blb15 pch_g pch_gb wen d15 vcolio 0 col_io
cfix_bl15 bl15 0 18.6f
cfix_blb15 blb15 0 18.6f

* PIXEL LOAD
* One column of 16 cells with the quad's wire loads, Hold low. Each cell has its own Hold PMOS
* here, since the quad shares one across four columns.
xcell0 bl blb wl0 vcell vh0 el0 vcell 0 pixel9t
xhold0 vh0 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xwbl0 bl 0 cparasitic c=0.7f
xwblb0 blb 0 cparasitic c=0.7f
xwel0 el0 0 cparasitic c=1f
clc0 el0 vcom 5f
xcell1 bl blb 0 vcell vh1 el1 vcell 0 pixel9t
xhold1 vh1 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xwbl1 bl 0 cparasitic c=0.7f
xwblb1 blb 0 cparasitic c=0.7f
xwel1 el1 0 cparasitic c=1f
clc1 el1 vcom 5f
xcell2 bl blb 0 vcell vh2 el2 vcell 0 pixel9t
xhold2 vh2 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xwbl2 bl 0 cparasitic c=0.7f
xwblb2 blb 0 cparasitic c=0.7f
xwel2 el2 0 cparasitic c=1f
clc2 el2 vcom 5f
xcell3 bl blb 0 vcell vh3 el3 vcell 0 pixel9t
xhold3 vh3 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xwbl3 bl 0 cparasitic c=0.7f
xwblb3 blb 0 cparasitic c=0.7f
xwel3 el3 0 cparasitic c=1f
clc3 el3 vcom 5f
xcell4 bl blb 0 vcell vh4 el4 vcell 0 pixel9t
xhold4 vh4 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xwbl4 bl 0 cparasitic c=0.7f
xwblb4 blb 0 cparasitic c=0.7f
xwel4 el4 0 cparasitic c=1f
clc4 el4 vcom 5f
xcell5 bl blb 0 vcell vh5 el5 vcell 0 pixel9t
xhold5 vh5 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xwbl5 bl 0 cparasitic c=0.7f
xwblb5 blb 0 cparasitic c=0.7f
xwel5 el5 0 cparasitic c=1f
clc5 el5 vcom 5f
xcell6 bl blb 0 vcell vh6 el6 vcell 0 pixel9t
xhold6 vh6 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xwbl6 bl 0 cparasitic c=0.7f
xwblb6 blb 0 cparasitic c=0.7f
xwel6 el6 0 cparasitic c=1f
clc6 el6 vcom 5f
xcell7 bl blb 0 vcell vh7 el7 vcell 0 pixel9t
xhold7 vh7 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xwbl7 bl 0 cparasitic c=0.7f
xwblb7 blb 0 cparasitic c=0.7f
xwel7 el7 0 cparasitic c=1f
clc7 el7 vcom 5f
xcell8 bl blb 0 vcell vh8 el8 vcell 0 pixel9t
xhold8 vh8 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xwbl8 bl 0 cparasitic c=0.7f
xwblb8 blb 0 cparasitic c=0.7f
xwel8 el8 0 cparasitic c=1f
clc8 el8 vcom 5f
xcell9 bl blb 0 vcell vh9 el9 vcell 0 pixel9t
xhold9 vh9 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xwbl9 bl 0 cparasitic c=0.7f
xwblb9 blb 0 cparasitic c=0.7f
xwel9 el9 0 cparasitic c=1f
clc9 el9 vcom 5f
xcell10 bl blb 0 vcell vh10 el10 vcell 0 pixel9t
xhold10 vh10 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xwbl10 bl 0 cparasitic c=0.7f
xwblb10 blb 0 cparasitic c=0.7f
xwel10 el10 0 cparasitic c=1f
clc10 el10 vcom 5f
xcell11 bl blb 0 vcell vh11 el11 vcell 0 pixel9t
xhold11 vh11 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xwbl11 bl 0 cparasitic c=0.7f
xwblb11 blb 0 cparasitic c=0.7f
xwel11 el11 0 cparasitic c=1f
clc11 el11 vcom 5f
xcell12 bl blb 0 vcell vh12 el12 vcell 0 pixel9t
xhold12 vh12 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xwbl12 bl 0 cparasitic c=0.7f
xwblb12 blb 0 cparasitic c=0.7f
xwel12 el12 0 cparasitic c=1f
clc12 el12 vcom 5f
xcell13 bl blb 0 vcell vh13 el13 vcell 0 pixel9t
xhold13 vh13 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xwbl13 bl 0 cparasitic c=0.7f
xwblb13 blb 0 cparasitic c=0.7f
xwel13 el13 0 cparasitic c=1f
clc13 el13 vcom 5f
xcell14 bl blb 0 vcell vh14 el14 vcell 0 pixel9t
xhold14 vh14 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xwbl14 bl 0 cparasitic c=0.7f
xwblb14 blb 0 cparasitic c=0.7f
xwel14 el14 0 cparasitic c=1f
clc14 el14 vcom 5f
xcell15 bl blb wl15 vcell vh15 el15 vcell 0 pixel9t
xhold15 vh15 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xwbl15 bl 0 cparasitic c=0.7f
xwblb15 blb 0 cparasitic c=0.7f
xwel15 el15 0 cparasitic c=1f
clc15 el15 vcom 5f

* BIT-LINE CHARGE CURVES
* After the last read leaves blb near 0 V, a known current charges it at rest. The time between two
* levels gives the bit line's own charge over that swing, junctions included. A fixture line is
* read the same way on a falling curve of blb1 from VDD.
icurve 0 blb pwl(0 0 181n 0 181.01n 10u 184n 10u 184.01n 0)
icurve_fixture blb1 0 pwl(0 0 181n 0 181.01n 10u 184n 10u 184.01n 0)

* STARTING STATE
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)=0 v(xcell15.qb)={vdd}
.ic v(bl)={vdd} v(blb)={vdd}
.ic v(bl1)={vdd} v(blb1)={vdd}
.ic v(bl2)={vdd} v(blb2)={vdd}
.ic v(bl3)={vdd} v(blb3)={vdd}
.ic v(bl4)={vdd} v(blb4)={vdd}
.ic v(bl5)={vdd} v(blb5)={vdd}
.ic v(bl6)={vdd} v(blb6)={vdd}
.ic v(bl7)={vdd} v(blb7)={vdd}
.ic v(bl8)={vdd} v(blb8)={vdd}
.ic v(bl9)={vdd} v(blb9)={vdd}
.ic v(bl10)={vdd} v(blb10)={vdd}
.ic v(bl11)={vdd} v(blb11)={vdd}
.ic v(bl12)={vdd} v(blb12)={vdd}
.ic v(bl13)={vdd} v(blb13)={vdd}
.ic v(bl14)={vdd} v(blb14)={vdd}
.ic v(bl15)={vdd} v(blb15)={vdd}

.control
save pre_n sae q bl blb wl0 wl15 vcell wen pch_g
save vctrl#branch vcolio#branch vsense#branch vcell#branch vdrv#branch
foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save bl{$c} blb{$c}
end
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save xcell{$r}.q xcell{$r}.qb
end
tran 20p 188n 0 0.1n

* SUPPLY AND SENTINELS
* Every measure starts from -1, which no level, time or charge here can reach, and is checked after.
let failed = 0
let supply = -1
meas tran supply find v(vcell) at=1n
if supply < 0.5
  let failed = failed + 1
end
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply

* CELL DATA AT EVERY CYCLE BOUNDARY
* The first check is the starting state. Rows 0 and 15 are written, and every other row must keep
* its data.
compose checks values 19.5n 39.5n 59.5n 79.5n 99.5n 119.5n 139.5n 159.5n 179.5n
compose row0 values 1 1 1 0 1 1 1 1 1
compose row15 values 0 0 1 1 1 1 0 0 0
compose start values 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0
let start_bad = 0
let write_errors = 0
let k = 0
while k < length(checks)
  let t = checks[k]
  let expect = start
  let expect[0] = row0[k]
  let expect[15] = row15[k]
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let cell_q = -1
    let cell_qb = -1
    meas tran cell_q find v(xcell{$r}.q) at=$&t
    meas tran cell_qb find v(xcell{$r}.qb) at=$&t
    let margin = (cell_q - cell_qb) * (2 * expect[$r] - 1)
    if cell_q < -0.5 | cell_qb < -0.5 | margin < 0.9 * supply
      if k = 0
        let start_bad = start_bad + 1
      else
        let write_errors = write_errors + 1
      end
    end
  end
  let k = k + 1
end

* READ RESULTS
* q is checked at the end of each read and again after the next precharge, since it must hold.
compose read_at values 119.5n 124.5n 159.5n 164.5n 179.5n
compose read_bit values 1 1 0 0 1
let read_errors = 0
let k = 0
while k < length(read_at)
  let t = read_at[k]
  let q_level = -1
  meas tran q_level find v(q) at=$&t
  if q_level < -0.5
    let failed = failed + 1
  end
  if (q_level - half) * (2 * read_bit[k] - 1) < 0.4 * supply
    let read_errors = read_errors + 1
  end
  let k = k + 1
end

* BIT-LINE SPLIT OF EACH READ
* Taken 3.5 ns after the word line crosses 50 % and at the sae edge, the least of the three reads.
compose read_start values 100n 140n 160n
let split_early = 2 * supply
let split_sae = 2 * supply
let k = 0
foreach line wl0 wl15 wl0
  let wl_from = read_start[k] + 9n
  let sae_from = read_start[k] + 14n
  let t_wl = -1
  let t_sae = -1
  meas tran t_wl when v($line)=$&half rise=1 td=$&wl_from
  meas tran t_sae when v(sae)=$&half rise=1 td=$&sae_from
  if t_wl < 0 | t_sae < 0
    let failed = failed + 1
  end
  let t_early = t_wl + 3.5n
  let bl_early = -1
  let blb_early = -1
  let bl_sae = -1
  let blb_sae = -1
  meas tran bl_early find v(bl) at=$&t_early
  meas tran blb_early find v(blb) at=$&t_early
  meas tran bl_sae find v(bl) at=$&t_sae
  meas tran blb_sae find v(blb) at=$&t_sae
  if bl_early < -0.5 | blb_early < -0.5 | bl_sae < -0.5 | blb_sae < -0.5
    let failed = failed + 1
  end
  if abs(bl_early - blb_early) < split_early
    let split_early = abs(bl_early - blb_early)
  end
  if abs(bl_sae - blb_sae) < split_sae
    let split_sae = abs(bl_sae - blb_sae)
  end
  let k = k + 1
end

* CONTROL CHARGE OF A PULSE
* Each window runs from the pre_n fall to 3 ns after its rise, so it also covers the write driver
* turning on. The generator and the 16 columns are on their own supplies, and every control figure
* is for one column, a sixteenth of their sum. The idle pulse starts with every bit line at VDD.
let ictrl = -vctrl#branch
let icolio = -vcolio#branch
let isense = -vsense#branch
let icell = -vcell#branch
let idriver = -vdrv#branch
let idle_ctrl = -1
let idle_colio = -1
let control_sense = -1
let control_cell = -1
let control_driver = -1
meas tran idle_ctrl integ ictrl from=20n to=28n
meas tran idle_colio integ icolio from=20n to=28n
meas tran control_sense integ isense from=40n to=48n
meas tran control_cell integ icell from=40n to=48n
meas tran control_driver integ idriver from=40n to=48n
if idle_ctrl < -0.5 | idle_colio < -0.5 | control_sense < -0.5 | control_cell < -0.5 | control_driver < -0.5
  let failed = failed + 1
end
let control_low = (idle_ctrl + idle_colio) / 16

* BIT-LINE CHARGE CURVES
* The charge between two levels is the curve current times the time between them. Below 5 mV the
* rising curve's low-end capacitance is used, since a write leaves the line a few millivolts under
* 0 V. The falling curve starts from the fixture line's rest level, so a level within 0.5 mV of
* that is read as the rest level.
let curve_current = 10u
let floor = 0.005
let t_floor = -1
let t_knee = -1
let t_full = -1
let fixture_top = -1
let t_fixture_top = -1
let t_fixture_zero = -1
meas tran t_floor when v(blb)=$&floor rise=1 td=181n
meas tran t_knee when v(blb)=0.1 rise=1 td=181n
meas tran t_full when v(blb)=$&supply rise=1 td=181n
meas tran fixture_top find v(blb1) at=181n
let fixture_ceiling = fixture_top - 0.0005
meas tran t_fixture_top when v(blb1)=$&fixture_ceiling fall=1 td=181n
meas tran t_fixture_zero when v(blb1)=0 fall=1 td=181n
if t_floor < 0 | t_knee < 0 | t_full < 0 | fixture_top < half | t_fixture_top < 0 | t_fixture_zero < 0
  let failed = failed + 1
end
let cap_low = curve_current * (t_knee - t_floor) / (0.1 - floor)
let bitline_cap = curve_current * (t_full - t_floor) / (supply - floor)
let fixture_cap = curve_current * (t_fixture_zero - t_fixture_top) / fixture_ceiling

* WRITE PULSES
* Three writes, each flipping the data latches: the first with every bit line at VDD, then two that
* recharge the lines written before. Each line recovers from its level as the precharge gate starts
* to fall to its level as it starts to rise, and that recharge is taken off the supplies' charge.
* The gaps between the enable and the precharge gate show that the two never conduct together,
* on the falling edge of the enable in the two writes after a write.
compose write_start values 40n 60n 80n
let per_column = vector(3)
let generator = vector(3)
let gap = 1
let fixture_low = 2 * supply
let k = 0
while k < 3
  let window_start = write_start[k]
  let window_end = window_start + 8n
  let rise_from = window_start + 4n
  let t_on = -1
  let t_off = -1
  let t_pch_off = -1
  let t_wen_off = -1
  let t_wen_on = -1
  let charge_ctrl = -1
  let charge_colio = -1
  meas tran t_on when v(pch_g)=$&high fall=1 td=$&window_start
  meas tran t_off when v(pch_g)=$&low rise=1 td=$&rise_from
  meas tran t_pch_off when v(pch_g)=$&high rise=1 td=$&rise_from
  meas tran t_wen_off when v(wen)=$&low fall=1 td=$&window_start
  meas tran t_wen_on when v(wen)=$&low rise=1 td=$&rise_from
  meas tran charge_ctrl integ ictrl from=$&window_start to=$&window_end
  meas tran charge_colio integ icolio from=$&window_start to=$&window_end
  if t_on < 0 | t_off < 0 | t_pch_off < 0 | t_wen_off < 0 | t_wen_on < 0 | charge_ctrl < -0.5 | charge_colio < -0.5
    let failed = failed + 1
  end
  if k > 0 & t_on - t_wen_off < gap
    let gap = t_on - t_wen_off
  end
  if t_wen_on - t_pch_off < gap
    let gap = t_wen_on - t_pch_off
  end

  * column 0, on the rising curve
  let recharge = 0
  foreach line bl blb
    let v_from = -1
    let v_to = -1
    meas tran v_from find v($line) at=$&t_on
    meas tran v_to find v($line) at=$&t_off
    if v_from < -0.5 | v_to < -0.5
      let failed = failed + 1
    end
    if v_from < floor
      let recharge = recharge + cap_low * (floor - v_from)
      let v_from = floor
    end
    if v_to - v_from > 0.001
      let t_from = -1
      let t_to = -1
      meas tran t_from when v(blb)=$&v_from rise=1 td=181n
      meas tran t_to when v(blb)=$&v_to rise=1 td=181n
      if t_from < 0 | t_to < 0
        let failed = failed + 1
      end
      let recharge = recharge + curve_current * (t_to - t_from)
    end
  end

  * fixture columns, on the falling curve
  foreach line bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
    let v_from = -1
    let v_to = -1
    meas tran v_from find v($line) at=$&t_on
    meas tran v_to find v($line) at=$&t_off
    if v_from < -0.5 | v_to < -0.5
      let failed = failed + 1
    end
    if v_to < fixture_low
      let fixture_low = v_to
    end
    if v_to > fixture_ceiling
      let v_to = fixture_ceiling
    end
    if v_to - v_from > 0.001
      let t_from = -1
      let t_to = -1
      meas tran t_to when v(blb1)=$&v_to fall=1 td=181n
      meas tran t_from when v(blb1)=$&v_from fall=1 td=181n
      if t_from < 0 | t_to < 0
        let failed = failed + 1
      end
      let recharge = recharge + curve_current * (t_from - t_to)
    end
  end
  let generator[k] = charge_ctrl / 16
  let per_column[k] = (charge_ctrl + charge_colio - recharge) / 16
  let k = k + 1
end
let control_high = vecmax(per_column)
let control_after = per_column[1]
if per_column[2] > control_after
  let control_after = per_column[2]
end

* PRECHARGE LEVEL AND ENABLE AT REST
* Each precharge must bring both bit lines to within 1 % of VDD by the time the precharge gate
* starts to rise, including those after a read or a write left a line near 0 V. A line that starts
* below half VDD is also timed from the pre_n fall to 0.99 VDD. The enable must stay below 0.1 VDD
* through the idle cycle and through every read, since we is low there.
compose pulse_start values 20n 40n 60n 80n 100n 120n 140n 160n
let near_full = 0.99 * supply
let precharge_low = 2 * supply
let precharge_time = 0
let k = 0
while k < length(pulse_start)
  let fall_from = pulse_start[k]
  let rise_from = pulse_start[k] + 4n
  let t_pre = -1
  let t_end = -1
  meas tran t_pre when v(pre_n)=$&half fall=1 td=$&fall_from
  meas tran t_end when v(pch_g)=$&low rise=1 td=$&rise_from
  if t_pre < 0 | t_end < 0 | t_end > pulse_start[k] + 6n
    let failed = failed + 1
  end
  foreach line bl blb
    let v_start = -1
    let v_end = -1
    meas tran v_start find v($line) at=$&t_pre
    meas tran v_end find v($line) at=$&t_end
    if v_start < -0.5
      let failed = failed + 1
    end
    if v_end < precharge_low
      let precharge_low = v_end
    end
    if v_start < half
      let t_near_full = -1
      meas tran t_near_full when v($line)=$&near_full rise=1 td=$&t_pre
      if t_near_full < 0
        let failed = failed + 1
      end
      if t_near_full - t_pre > precharge_time
        let precharge_time = t_near_full - t_pre
      end
    end
  end
  let k = k + 1
end
compose idle_from values 20n 105.5n 145.5n 165.5n
compose idle_to values 40n 120n 160n 180n
let enable_idle = 0
let k = 0
while k < length(idle_from)
  let from = idle_from[k]
  let to = idle_to[k]
  let enable_peak = supply
  meas tran enable_peak max v(wen) from=$&from to=$&to
  if enable_peak > enable_idle
    let enable_idle = enable_peak
  end
  let k = k + 1
end
if precharge_low < near_full | fixture_low < near_full | precharge_time = 0 | enable_idle > low | gap <= 0
  let failed = failed + 1
end

* WRITE AND PRECHARGE TIMES
* Each write pulls one line below 0.1 VDD after its pre_n rise, and the next pulse's pre_n fall
* must bring that line back above 0.9 VDD. The other line stays at VDD, as checked above.
compose bl_writes values 60n 120n
compose blb_writes values 40n 80n
let write_low = 0
let precharge_high = 0
let k = 0
while k < 2
  let rise_from = bl_writes[k] + 4n
  let next_from = bl_writes[k] + 20n
  let t_rise = -1
  let t_low = -1
  let t_fall = -1
  let t_high = -1
  meas tran t_rise when v(pre_n)=$&half rise=1 td=$&rise_from
  meas tran t_low when v(bl)=$&low fall=1 td=$&rise_from
  meas tran t_fall when v(pre_n)=$&half fall=1 td=$&next_from
  meas tran t_high when v(bl)=$&high rise=1 td=$&next_from
  if t_rise < 0 | t_low < 0 | t_fall < 0 | t_high < 0
    let failed = failed + 1
  end
  if t_low - t_rise > write_low
    let write_low = t_low - t_rise
  end
  if t_high - t_fall > precharge_high
    let precharge_high = t_high - t_fall
  end
  let k = k + 1
end
let k = 0
while k < 2
  let rise_from = blb_writes[k] + 4n
  let next_from = blb_writes[k] + 20n
  let t_rise = -1
  let t_low = -1
  let t_fall = -1
  let t_high = -1
  meas tran t_rise when v(pre_n)=$&half rise=1 td=$&rise_from
  meas tran t_low when v(blb)=$&low fall=1 td=$&rise_from
  meas tran t_fall when v(pre_n)=$&half fall=1 td=$&next_from
  meas tran t_high when v(blb)=$&high rise=1 td=$&next_from
  if t_rise < 0 | t_low < 0 | t_fall < 0 | t_high < 0
    let failed = failed + 1
  end
  if t_low - t_rise > write_low
    let write_low = t_low - t_rise
  end
  if t_high - t_fall > precharge_high
    let precharge_high = t_high - t_fall
  end
  let k = k + 1
end

* FIGURES
if start_bad = 0 & failed = 0
  let control_low_fc = control_low * 1e15
  let control_high_fc = control_high * 1e15
  let control_first_fc = per_column[0] * 1e15
  let control_after_fc = control_after * 1e15
  let generator_fc = vecmax(generator) * 1e15
  let control_sense_fc = control_sense * 1e15
  let control_cell_fc = control_cell * 1e15
  let control_driver_fc = control_driver * 1e15
  let gap_ps = gap * 1e12
  let cap_ff = bitline_cap * 1e15
  let fixture_cap_ff = fixture_cap * 1e15
  let split_early_mv = split_early * 1000
  let split_sae_mv = split_sae * 1000
  let precharge_low_mv = precharge_low * 1000
  let fixture_low_mv = fixture_low * 1000
  let precharge_time_ns = precharge_time * 1e9
  let enable_idle_mv = enable_idle * 1000
  echo "control_we_low_fc = $&control_low_fc"
  echo "control_we_high_fc = $&control_high_fc"
  echo "control_first_write_fc = $&control_first_fc"
  echo "control_write_after_write_fc = $&control_after_fc"
  echo "control_generator_fc = $&generator_fc"
  echo "control_sense_fc = $&control_sense_fc"
  echo "control_cell_fc = $&control_cell_fc"
  echo "control_pin_driver_fc = $&control_driver_fc"
  echo "break_before_make_ps = $&gap_ps"
  echo "precharge_end_low_mv = $&precharge_low_mv"
  echo "fixture_precharge_low_mv = $&fixture_low_mv"
  echo "precharge_time_ns = $&precharge_time_ns"
  echo "enable_idle_peak_mv = $&enable_idle_mv"
  echo "bitline_cap_ff = $&cap_ff"
  echo "fixture_line_cap_ff = $&fixture_cap_ff"
  echo "col_write_errors = $&write_errors"
  echo "col_read_errors = $&read_errors"
  echo "read_split_3p5ns_mv = $&split_early_mv"
  echo "read_split_at_sae_mv = $&split_sae_mv"
  let write_low_ns = write_low * 1e9
  let precharge_ns = precharge_high * 1e9
  echo "write_low_ns = $&write_low_ns"
  echo "precharge_ns = $&precharge_ns"
else
  echo "starting state not proven, a measure failed or a check failed, so no figures"
end
rusage all
.endc

.end
