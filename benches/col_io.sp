column bench: precharge charge of a write cycle, and write and read through one column

.include ../ip/pixel9t.sp

* SUPPLIES
vdrv vdrv 0 {vdd}
vcolio vcolio 0 {vdd}
vsense vsense 0 {vdd}
vcell vcell 0 {vdd}
vcom vcom 0 {vito}

* PIN DRIVERS
vpre pre_n_src 0 pwl(0 {vdd} 0n {vdd} 0.1n 0 5n 0 5.1n {vdd} 20n {vdd} 20.1n 0 25n 0 25.1n {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd} 60n {vdd} 60.1n 0 65n 0 65.1n {vdd} 80n {vdd} 80.1n 0 85n 0 85.1n {vdd} 100n {vdd} 100.1n 0 105n 0 105.1n {vdd} 120n {vdd} 120.1n 0 125n 0 125.1n {vdd} 140n {vdd} 140.1n 0 145n 0 145.1n {vdd})
xbuf_pre pre_n pre_n_src vdrv 0 sg13g2_buf_2
vwe we_src 0 pwl(0 {vdd} 20.0n {vdd} 20.1n {vdd} 40.0n {vdd} 40.1n 0 60.0n 0 60.1n 0 80.0n 0 80.1n {vdd} 100.0n {vdd} 100.1n 0 120.0n 0 120.1n {vdd} 140.0n {vdd} 140.1n 0 160.0n 0 160.1n 0)
xbuf_we we we_src vdrv 0 sg13g2_buf_2
vd d_src 0 pwl(0 {vdd} 20.0n {vdd} 20.1n 0 40.0n 0 40.1n 0 60.0n 0 60.1n 0 80.0n 0 80.1n {vdd} 100.0n {vdd} 100.1n {vdd} 120.0n {vdd} 120.1n 0 140.0n 0 140.1n 0)
xbuf_d d d_src vdrv 0 sg13g2_buf_2
vsae sae_src 0 pwl(0 0 55n 0 55.1n {vdd} 60n {vdd} 60.1n 0 75n 0 75.1n {vdd} 80n {vdd} 80.1n 0 115n 0 115.1n {vdd} 120n {vdd} 120.1n 0 155n 0 155.1n {vdd} 160n {vdd} 160.1n 0)
xbuf_sae sae sae_src vdrv 0 sg13g2_buf_2
vwl0 wl0_src 0 pwl(0 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0)
xbuf_wl0 wl0 wl0_src vdrv 0 sg13g2_buf_2
vwl15 wl15_src 0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0 130n 0 130.1n {vdd} 135n {vdd} 135.1n 0 150n 0 150.1n {vdd} 155n {vdd} 155.1n 0)
xbuf_wl15 wl15 wl15_src vdrv 0 sg13g2_buf_2

* COLUMN
xcolio bl blb pre_n we d vcolio 0 col_io
xsense bl blb sae q vsense 0 sense_amp
xreader q_out q vdrv 0 sg13g2_buf_2

* PIXEL LOAD
* One column of 16 cells with the quad's wire loads and Hold PMOS, Hold low.
xcell0 bl blb wl0 vcell vh0 el0 vcell 0 pixel9t
xwbl0 bl 0 cparasitic c=0.7f
xwblb0 blb 0 cparasitic c=0.7f
clc0 el0 vcom 5f
xcell1 bl blb 0 vcell vh0 el1 vcell 0 pixel9t
xwbl1 bl 0 cparasitic c=0.7f
xwblb1 blb 0 cparasitic c=0.7f
clc1 el1 vcom 5f
xcell2 bl blb 0 vcell vh0 el2 vcell 0 pixel9t
xwbl2 bl 0 cparasitic c=0.7f
xwblb2 blb 0 cparasitic c=0.7f
clc2 el2 vcom 5f
xcell3 bl blb 0 vcell vh0 el3 vcell 0 pixel9t
xwbl3 bl 0 cparasitic c=0.7f
xwblb3 blb 0 cparasitic c=0.7f
clc3 el3 vcom 5f
xcell4 bl blb 0 vcell vh1 el4 vcell 0 pixel9t
xwbl4 bl 0 cparasitic c=0.7f
xwblb4 blb 0 cparasitic c=0.7f
clc4 el4 vcom 5f
xcell5 bl blb 0 vcell vh1 el5 vcell 0 pixel9t
xwbl5 bl 0 cparasitic c=0.7f
xwblb5 blb 0 cparasitic c=0.7f
clc5 el5 vcom 5f
xcell6 bl blb 0 vcell vh1 el6 vcell 0 pixel9t
xwbl6 bl 0 cparasitic c=0.7f
xwblb6 blb 0 cparasitic c=0.7f
clc6 el6 vcom 5f
xcell7 bl blb 0 vcell vh1 el7 vcell 0 pixel9t
xwbl7 bl 0 cparasitic c=0.7f
xwblb7 blb 0 cparasitic c=0.7f
clc7 el7 vcom 5f
xcell8 bl blb 0 vcell vh2 el8 vcell 0 pixel9t
xwbl8 bl 0 cparasitic c=0.7f
xwblb8 blb 0 cparasitic c=0.7f
clc8 el8 vcom 5f
xcell9 bl blb 0 vcell vh2 el9 vcell 0 pixel9t
xwbl9 bl 0 cparasitic c=0.7f
xwblb9 blb 0 cparasitic c=0.7f
clc9 el9 vcom 5f
xcell10 bl blb 0 vcell vh2 el10 vcell 0 pixel9t
xwbl10 bl 0 cparasitic c=0.7f
xwblb10 blb 0 cparasitic c=0.7f
clc10 el10 vcom 5f
xcell11 bl blb 0 vcell vh2 el11 vcell 0 pixel9t
xwbl11 bl 0 cparasitic c=0.7f
xwblb11 blb 0 cparasitic c=0.7f
clc11 el11 vcom 5f
xcell12 bl blb 0 vcell vh3 el12 vcell 0 pixel9t
xwbl12 bl 0 cparasitic c=0.7f
xwblb12 blb 0 cparasitic c=0.7f
clc12 el12 vcom 5f
xcell13 bl blb 0 vcell vh3 el13 vcell 0 pixel9t
xwbl13 bl 0 cparasitic c=0.7f
xwblb13 blb 0 cparasitic c=0.7f
clc13 el13 vcom 5f
xcell14 bl blb 0 vcell vh3 el14 vcell 0 pixel9t
xwbl14 bl 0 cparasitic c=0.7f
xwblb14 blb 0 cparasitic c=0.7f
clc14 el14 vcom 5f
xcell15 bl blb wl15 vcell vh3 el15 vcell 0 pixel9t
xwbl15 bl 0 cparasitic c=0.7f
xwblb15 blb 0 cparasitic c=0.7f
clc15 el15 vcom 5f
xhold0 vh0 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u $ shared Hold PMOS of a quad
xhold1 vh1 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u $ shared Hold PMOS of a quad
xhold2 vh2 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u $ shared Hold PMOS of a quad
xhold3 vh3 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u $ shared Hold PMOS of a quad

* CAPACITANCE COPY
* Same column at rest, with blb charged from 0 V by a known current. The charge to reach a given
* voltage is the bit line's own charge over that swing, junctions included.
vcopy vcopy 0 {vdd}
xcopy_pre copy_pre_n copy_high vdrv 0 sg13g2_buf_2
xcopy_we copy_we copy_low vdrv 0 sg13g2_buf_2
xcopy_d copy_d copy_low vdrv 0 sg13g2_buf_2
xcopy_sae copy_sae copy_low vdrv 0 sg13g2_buf_2
vcopy_high copy_high 0 {vdd}
vcopy_low copy_low 0 0
xcopy_colio copy_bl copy_blb copy_pre_n copy_we copy_d vcopy 0 col_io
xcopy_sense copy_bl copy_blb copy_sae copy_q vcopy 0 sense_amp
xcopy_reader copy_q_out copy_q vdrv 0 sg13g2_buf_2
xcopy_cell0 copy_bl copy_blb 0 vcopy copy_vh0 copy_el0 vcopy 0 pixel9t
xcopy_wbl0 copy_bl 0 cparasitic c=0.7f
xcopy_wblb0 copy_blb 0 cparasitic c=0.7f
ccopy_lc0 copy_el0 vcom 5f
xcopy_cell1 copy_bl copy_blb 0 vcopy copy_vh0 copy_el1 vcopy 0 pixel9t
xcopy_wbl1 copy_bl 0 cparasitic c=0.7f
xcopy_wblb1 copy_blb 0 cparasitic c=0.7f
ccopy_lc1 copy_el1 vcom 5f
xcopy_cell2 copy_bl copy_blb 0 vcopy copy_vh0 copy_el2 vcopy 0 pixel9t
xcopy_wbl2 copy_bl 0 cparasitic c=0.7f
xcopy_wblb2 copy_blb 0 cparasitic c=0.7f
ccopy_lc2 copy_el2 vcom 5f
xcopy_cell3 copy_bl copy_blb 0 vcopy copy_vh0 copy_el3 vcopy 0 pixel9t
xcopy_wbl3 copy_bl 0 cparasitic c=0.7f
xcopy_wblb3 copy_blb 0 cparasitic c=0.7f
ccopy_lc3 copy_el3 vcom 5f
xcopy_cell4 copy_bl copy_blb 0 vcopy copy_vh1 copy_el4 vcopy 0 pixel9t
xcopy_wbl4 copy_bl 0 cparasitic c=0.7f
xcopy_wblb4 copy_blb 0 cparasitic c=0.7f
ccopy_lc4 copy_el4 vcom 5f
xcopy_cell5 copy_bl copy_blb 0 vcopy copy_vh1 copy_el5 vcopy 0 pixel9t
xcopy_wbl5 copy_bl 0 cparasitic c=0.7f
xcopy_wblb5 copy_blb 0 cparasitic c=0.7f
ccopy_lc5 copy_el5 vcom 5f
xcopy_cell6 copy_bl copy_blb 0 vcopy copy_vh1 copy_el6 vcopy 0 pixel9t
xcopy_wbl6 copy_bl 0 cparasitic c=0.7f
xcopy_wblb6 copy_blb 0 cparasitic c=0.7f
ccopy_lc6 copy_el6 vcom 5f
xcopy_cell7 copy_bl copy_blb 0 vcopy copy_vh1 copy_el7 vcopy 0 pixel9t
xcopy_wbl7 copy_bl 0 cparasitic c=0.7f
xcopy_wblb7 copy_blb 0 cparasitic c=0.7f
ccopy_lc7 copy_el7 vcom 5f
xcopy_cell8 copy_bl copy_blb 0 vcopy copy_vh2 copy_el8 vcopy 0 pixel9t
xcopy_wbl8 copy_bl 0 cparasitic c=0.7f
xcopy_wblb8 copy_blb 0 cparasitic c=0.7f
ccopy_lc8 copy_el8 vcom 5f
xcopy_cell9 copy_bl copy_blb 0 vcopy copy_vh2 copy_el9 vcopy 0 pixel9t
xcopy_wbl9 copy_bl 0 cparasitic c=0.7f
xcopy_wblb9 copy_blb 0 cparasitic c=0.7f
ccopy_lc9 copy_el9 vcom 5f
xcopy_cell10 copy_bl copy_blb 0 vcopy copy_vh2 copy_el10 vcopy 0 pixel9t
xcopy_wbl10 copy_bl 0 cparasitic c=0.7f
xcopy_wblb10 copy_blb 0 cparasitic c=0.7f
ccopy_lc10 copy_el10 vcom 5f
xcopy_cell11 copy_bl copy_blb 0 vcopy copy_vh2 copy_el11 vcopy 0 pixel9t
xcopy_wbl11 copy_bl 0 cparasitic c=0.7f
xcopy_wblb11 copy_blb 0 cparasitic c=0.7f
ccopy_lc11 copy_el11 vcom 5f
xcopy_cell12 copy_bl copy_blb 0 vcopy copy_vh3 copy_el12 vcopy 0 pixel9t
xcopy_wbl12 copy_bl 0 cparasitic c=0.7f
xcopy_wblb12 copy_blb 0 cparasitic c=0.7f
ccopy_lc12 copy_el12 vcom 5f
xcopy_cell13 copy_bl copy_blb 0 vcopy copy_vh3 copy_el13 vcopy 0 pixel9t
xcopy_wbl13 copy_bl 0 cparasitic c=0.7f
xcopy_wblb13 copy_blb 0 cparasitic c=0.7f
ccopy_lc13 copy_el13 vcom 5f
xcopy_cell14 copy_bl copy_blb 0 vcopy copy_vh3 copy_el14 vcopy 0 pixel9t
xcopy_wbl14 copy_bl 0 cparasitic c=0.7f
xcopy_wblb14 copy_blb 0 cparasitic c=0.7f
ccopy_lc14 copy_el14 vcom 5f
xcopy_cell15 copy_bl copy_blb 0 vcopy copy_vh3 copy_el15 vcopy 0 pixel9t
xcopy_wbl15 copy_bl 0 cparasitic c=0.7f
xcopy_wblb15 copy_blb 0 cparasitic c=0.7f
ccopy_lc15 copy_el15 vcom 5f
xcopy_hold0 copy_vh0 vcopy vcopy vcopy sg13_lv_pmos w=0.6u l=0.13u $ shared Hold PMOS of a quad
xcopy_hold1 copy_vh1 vcopy vcopy vcopy sg13_lv_pmos w=0.6u l=0.13u $ shared Hold PMOS of a quad
xcopy_hold2 copy_vh2 vcopy vcopy vcopy sg13_lv_pmos w=0.6u l=0.13u $ shared Hold PMOS of a quad
xcopy_hold3 copy_vh3 vcopy vcopy vcopy sg13_lv_pmos w=0.6u l=0.13u $ shared Hold PMOS of a quad
iramp vcopy copy_blb pwl(0 10u 6n 10u 6.1n 0)

* STARTING STATE
.ic v(xcell0.q)={vdd} v(xcell0.qb)={0} v(xcopy_cell0.q)={vdd} v(xcopy_cell0.qb)={0}
.ic v(xcell1.q)={vdd} v(xcell1.qb)={0} v(xcopy_cell1.q)={vdd} v(xcopy_cell1.qb)={0}
.ic v(xcell2.q)={0} v(xcell2.qb)={vdd} v(xcopy_cell2.q)={0} v(xcopy_cell2.qb)={vdd}
.ic v(xcell3.q)={vdd} v(xcell3.qb)={0} v(xcopy_cell3.q)={vdd} v(xcopy_cell3.qb)={0}
.ic v(xcell4.q)={0} v(xcell4.qb)={vdd} v(xcopy_cell4.q)={0} v(xcopy_cell4.qb)={vdd}
.ic v(xcell5.q)={vdd} v(xcell5.qb)={0} v(xcopy_cell5.q)={vdd} v(xcopy_cell5.qb)={0}
.ic v(xcell6.q)={0} v(xcell6.qb)={vdd} v(xcopy_cell6.q)={0} v(xcopy_cell6.qb)={vdd}
.ic v(xcell7.q)={vdd} v(xcell7.qb)={0} v(xcopy_cell7.q)={vdd} v(xcopy_cell7.qb)={0}
.ic v(xcell8.q)={0} v(xcell8.qb)={vdd} v(xcopy_cell8.q)={0} v(xcopy_cell8.qb)={vdd}
.ic v(xcell9.q)={vdd} v(xcell9.qb)={0} v(xcopy_cell9.q)={vdd} v(xcopy_cell9.qb)={0}
.ic v(xcell10.q)={0} v(xcell10.qb)={vdd} v(xcopy_cell10.q)={0} v(xcopy_cell10.qb)={vdd}
.ic v(xcell11.q)={vdd} v(xcell11.qb)={0} v(xcopy_cell11.q)={vdd} v(xcopy_cell11.qb)={0}
.ic v(xcell12.q)={0} v(xcell12.qb)={vdd} v(xcopy_cell12.q)={0} v(xcopy_cell12.qb)={vdd}
.ic v(xcell13.q)={vdd} v(xcell13.qb)={0} v(xcopy_cell13.q)={vdd} v(xcopy_cell13.qb)={0}
.ic v(xcell14.q)={0} v(xcell14.qb)={vdd} v(xcopy_cell14.q)={0} v(xcopy_cell14.qb)={vdd}
.ic v(xcell15.q)={0} v(xcell15.qb)={vdd} v(xcopy_cell15.q)={0} v(xcopy_cell15.qb)={vdd}
.ic v(bl)={vdd} v(blb)={vdd} v(copy_bl)={vdd} v(copy_blb)=0

.control
save pre_n sae q bl blb wl0 wl15 copy_blb vcolio#branch vsense#branch vcell#branch vcell vdrv
save xcell0.q xcell0.qb xcell1.q xcell1.qb xcell2.q xcell2.qb xcell3.q xcell3.qb xcell4.q xcell4.qb xcell5.q xcell5.qb xcell6.q xcell6.qb xcell7.q xcell7.qb xcell8.q xcell8.qb xcell9.q xcell9.qb xcell10.q xcell10.qb xcell11.q xcell11.qb xcell12.q xcell12.qb xcell13.q xcell13.qb xcell14.q xcell14.qb xcell15.q xcell15.qb
tran 20p 340n
meas tran supply find v(vcell) at=1n
let half = supply / 2
let ok = 1
let errors = 0

* LATCHES SET BEFORE EACH CYCLE
foreach t 0.5n 19.5n 39.5n 59.5n 79.5n 99.5n 119.5n 139.5n 159.5n
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran vq find v(xcell{$r}.q) at=$t
    meas tran vqb find v(xcell{$r}.qb) at=$t
    if abs(vq - vqb) < 0.9 * supply
      let ok = 0
    end
  end
end

* STORED BITS AFTER EACH WRITE
meas tran cell0 find v(xcell15.q) at=19.5n
if cell0 < half
  let errors = errors + 1
end
meas tran cell1 find v(xcell0.q) at=39.5n
if cell1 > half
  let errors = errors + 1
end
meas tran cell4 find v(xcell0.q) at=99.5n
if cell4 < half
  let errors = errors + 1
end
meas tran cell6 find v(xcell15.q) at=139.5n
if cell6 > half
  let errors = errors + 1
end

* READ RESULTS, HELD THROUGH THE NEXT PRECHARGE
meas tran read2_595 find v(q) at=59.5n
if read2_595 > half
  let errors = errors + 1
end
meas tran read2_645 find v(q) at=64.5n
if read2_645 > half
  let errors = errors + 1
end
meas tran wl2 when v(wl0)=$&half rise=1 td=49n
let at2 = wl2 + 3.5n
meas tran early_bl2 find v(bl) at=$&at2
meas tran early_blb2 find v(blb) at=$&at2
meas tran sae2 when v(sae)=$&half rise=1 td=54n
meas tran bl2 find v(bl) when v(sae)=$&half rise=1 td=54n
meas tran blb2 find v(blb) when v(sae)=$&half rise=1 td=54n
meas tran read3_795 find v(q) at=79.5n
if read3_795 < half
  let errors = errors + 1
end
meas tran read3_845 find v(q) at=84.5n
if read3_845 < half
  let errors = errors + 1
end
meas tran wl3 when v(wl15)=$&half rise=1 td=69n
let at3 = wl3 + 3.5n
meas tran early_bl3 find v(bl) at=$&at3
meas tran early_blb3 find v(blb) at=$&at3
meas tran sae3 when v(sae)=$&half rise=1 td=74n
meas tran bl3 find v(bl) when v(sae)=$&half rise=1 td=74n
meas tran blb3 find v(blb) when v(sae)=$&half rise=1 td=74n
meas tran read5_1195 find v(q) at=119.5n
if read5_1195 < half
  let errors = errors + 1
end
meas tran read5_1245 find v(q) at=124.5n
if read5_1245 < half
  let errors = errors + 1
end
meas tran wl5 when v(wl0)=$&half rise=1 td=109n
let at5 = wl5 + 3.5n
meas tran early_bl5 find v(bl) at=$&at5
meas tran early_blb5 find v(blb) at=$&at5
meas tran sae5 when v(sae)=$&half rise=1 td=114n
meas tran bl5 find v(bl) when v(sae)=$&half rise=1 td=114n
meas tran blb5 find v(blb) when v(sae)=$&half rise=1 td=114n
meas tran read7_1595 find v(q) at=159.5n
if read7_1595 > half
  let errors = errors + 1
end
meas tran read7_1645 find v(q) at=164.5n
if read7_1645 > half
  let errors = errors + 1
end
meas tran wl7 when v(wl15)=$&half rise=1 td=149n
let at7 = wl7 + 3.5n
meas tran early_bl7 find v(bl) at=$&at7
meas tran early_blb7 find v(blb) at=$&at7
meas tran sae7 when v(sae)=$&half rise=1 td=154n
meas tran bl7 find v(bl) when v(sae)=$&half rise=1 td=154n
meas tran blb7 find v(blb) when v(sae)=$&half rise=1 td=154n
let split = abs(bl2 - blb2)
let split = min(split, abs(bl3 - blb3))
let split = min(split, abs(bl5 - blb5))
let split = min(split, abs(bl7 - blb7))
let split_mv = split * 1000
let early_split = abs(early_bl2 - early_blb2)
let early_split = min(early_split, abs(early_bl3 - early_blb3))
let early_split = min(early_split, abs(early_bl5 - early_blb5))
let early_split = min(early_split, abs(early_bl7 - early_blb7))
let early_split_mv = early_split * 1000

* PRECHARGE CHARGE OF THE WRITE CYCLE AT 20 NS
* The first cycle starts with both bit lines at VDD, so its precharge window gives the control
* logic's own charge for comparison.
* The window ends 1 ns after pre_n rises, so it also covers the write driver turning on.
let icolumn = -(vcolio#branch + vsense#branch + vcell#branch)
meas tran charge integ icolumn from=20n to=26n
meas tran pre_fall when v(pre_n)=$&half fall=1 td=19n
meas tran pre_rise when v(pre_n)=$&half rise=1 td=24n
meas tran blb_start find v(blb) at=pre_fall
meas tran blb_end find v(blb) at=pre_rise
meas tran bl_start find v(bl) at=pre_fall
meas tran bl_end find v(bl) at=pre_rise
let ramp_start = max(blb_start, 0.005)
meas tran t_start when v(copy_blb)=$&ramp_start rise=1
meas tran t_end when v(copy_blb)=$&blb_end rise=1
let blb_charge = 10u * (t_end - t_start)
let cap = blb_charge / (blb_end - ramp_start)
let recharge = blb_charge + cap * (bl_end - bl_start)
let precharge_fc = charge * 1e15
let recharge_fc = recharge * 1e15
meas tran control integ icolumn from=0n to=6n
let control_fc = control * 1e15
let excess = 100 * (charge - recharge) / recharge
let cap_ff = cap * 1e15

* STANDBY
* Pins rest from 160 ns. The floating bit lines and the stack nodes settle for 100 ns first.
meas tran colio_idle avg vcolio#branch from=240n to=340n
meas tran sense_idle avg vsense#branch from=240n to=340n
let colio_na = -colio_idle * 1e9
let sense_na = -sense_idle * 1e9
let column_x16_ua = 16 * (colio_na + sense_na) / 1000

if ok = 1
  echo "precharge_charge_fc = $&precharge_fc"
  echo "bitline_recharge_fc = $&recharge_fc"
  echo "precharge_excess_pct = $&excess"
  echo "bitline_cap_ff = $&cap_ff"
  echo "control_charge_fc = $&control_fc"
  echo "split_3p5ns_mv = $&early_split_mv"
  echo "split_at_sae_mv = $&split_mv"
  echo "col_errors = $&errors"
  echo "colio_standby_na = $&colio_na"
  echo "sense_standby_na = $&sense_na"
  echo "column_standby_x16_ua = $&column_x16_ua"
else
  echo "a pixel latch was not set, no figures"
end
.endc

.end
