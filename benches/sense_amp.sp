Sense amplifier bench: one read of each sign with a 100 mV bit-line split

.include ../ip/pixel9t.sp

* SUPPLIES
vdrv vdrv 0 {vdd}
vsense vsense 0 {vdd}
vcol vcol 0 {vdd}
vcell vcell 0 {vdd}
vcom vcom 0 {vito}

* PIN DRIVERS
* Two 12 ns cycles: precharge until 4 ns, split set from 5 to 6 ns, sae high from 7 to 10 ns.
* The second cycle repeats it with the other line pulled down.
vpre pre_n_src 0 pwl(0 0 4n 0 4.1n {vdd} 12n {vdd} 12.1n 0 16n 0 16.1n {vdd})
xbuf_pre pre_n pre_n_src vdrv 0 sg13g2_buf_2
xbuf_we we 0 vdrv 0 sg13g2_buf_2
xbuf_d d 0 vdrv 0 sg13g2_buf_2
vsae sae_src 0 pwl(0 0 7n 0 7.1n {vdd} 10n {vdd} 10.1n 0 19n 0 19.1n {vdd} 22n {vdd} 22.1n 0)
xbuf_sae sae sae_src vdrv 0 sg13g2_buf_2

* COLUMN
xsense bl blb sae q vsense 0 sense_amp
xctrl pre_n we pch_g pch_gb wen vcol 0 col_ctrl
xcolio bl blb pch_g pch_gb wen d vcol 0 col_io
xreader q_out q vdrv 0 sg13g2_buf_2

* BIT-LINE SPLIT
* A switch pulls the floating line to 100 mV under the other one and opens before sae rises, so
* the amplifier's kickback still acts on floating lines.
.model split_switch sw vt=0.6 vh=0.1 ron=1k roff=1e12
btarget_bl target_bl 0 v=v(blb)-0.1
btarget_blb target_blb 0 v=v(bl)-0.1
vsplit_bl split_bl 0 pwl(0 0 5n 0 5.05n 1.2 6n 1.2 6.05n 0)
vsplit_blb split_blb 0 pwl(0 0 17n 0 17.05n 1.2 18n 1.2 18.05n 0)
sbl bl target_bl split_bl 0 split_switch
sblb blb target_blb split_blb 0 split_switch

* PIXEL LOAD
* 16 cells on the bit lines with their word lines low, alternate data, Hold low
xcell0 bl blb 0 vcell vh0 el0 vcell 0 pixel9t
xcell1 bl blb 0 vcell vh1 el1 vcell 0 pixel9t
xcell2 bl blb 0 vcell vh2 el2 vcell 0 pixel9t
xcell3 bl blb 0 vcell vh3 el3 vcell 0 pixel9t
xcell4 bl blb 0 vcell vh4 el4 vcell 0 pixel9t
xcell5 bl blb 0 vcell vh5 el5 vcell 0 pixel9t
xcell6 bl blb 0 vcell vh6 el6 vcell 0 pixel9t
xcell7 bl blb 0 vcell vh7 el7 vcell 0 pixel9t
xcell8 bl blb 0 vcell vh8 el8 vcell 0 pixel9t
xcell9 bl blb 0 vcell vh9 el9 vcell 0 pixel9t
xcell10 bl blb 0 vcell vh10 el10 vcell 0 pixel9t
xcell11 bl blb 0 vcell vh11 el11 vcell 0 pixel9t
xcell12 bl blb 0 vcell vh12 el12 vcell 0 pixel9t
xcell13 bl blb 0 vcell vh13 el13 vcell 0 pixel9t
xcell14 bl blb 0 vcell vh14 el14 vcell 0 pixel9t
xcell15 bl blb 0 vcell vh15 el15 vcell 0 pixel9t
xhold0 vh0 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xhold1 vh1 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xhold2 vh2 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xhold3 vh3 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xhold4 vh4 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xhold5 vh5 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xhold6 vh6 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xhold7 vh7 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xhold8 vh8 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xhold9 vh9 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xhold10 vh10 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xhold11 vh11 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xhold12 vh12 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xhold13 vh13 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xhold14 vh14 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xhold15 vh15 vcell vcell vcell sg13_lv_pmos w=0.6u l=0.13u
* bit-line wire of the 16 cells, 0.7 fF each as in the column bench
xwbl bl 0 cparasitic c=11.2f
xwblb blb 0 cparasitic c=11.2f
clc0 el0 vcom 5f
clc1 el1 vcom 5f
clc2 el2 vcom 5f
clc3 el3 vcom 5f
clc4 el4 vcom 5f
clc5 el5 vcom 5f
clc6 el6 vcom 5f
clc7 el7 vcom 5f
clc8 el8 vcom 5f
clc9 el9 vcom 5f
clc10 el10 vcom 5f
clc11 el11 vcom 5f
clc12 el12 vcom 5f
clc13 el13 vcom 5f
clc14 el14 vcom 5f
clc15 el15 vcom 5f

* STARTING STATE
* The output latch starts at one, opposite to the first read.
.ic v(xsense.latq)={vdd} v(xsense.latqb)=0
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0 v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0 v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0 v(xcell15.q)=0 v(xcell15.qb)={vdd}

* The configuration's reltol of 1e-4 is not needed for a read of a 100 mV split, and 5e-4 with
* trapezoidal integration cuts the analysis of each of the 200 samples by about 30 %.
.options reltol=5e-4 method=trap

.control
save bl blb sae q vdrv xsense.latq xsense.latqb xsense.outn xsense.outp
tran 10p 24n 0 0.2n

let supply = -1
let start_q = -1
let start_qb = -1
meas tran supply find v(vdrv) at=1n
meas tran start_q find v(xsense.latq) at=3.5n
meas tran start_qb find v(xsense.latqb) at=3.5n
let failed = 0
if supply < 0.5 | start_q < -0.5 | start_qb < -0.5
  let failed = 1
end
let started = abs(start_q - start_qb) > 0.9 * supply

* READS
* A read errs when q is on the wrong side, or when the amplifier has not resolved by the end
* of the sae pulse.
compose sae_at values 7n 19n
compose end_at values 9.9n 21.9n
compose q_at values 11.5n 23.5n
compose expect values 0 1
let errors = 0
let split_least = 1
let k = 0
while k < 2
  let half = 0.5 * supply
  let from = sae_at[k]
  let t_sae = -1
  meas tran t_sae when v(sae)=$&half rise=1 td=$&from
  let t_end = end_at[k]
  let t_q = q_at[k]
  let bl_sae = -1
  let blb_sae = -1
  let outn_end = -1
  let outp_end = -1
  let q_level = -1
  meas tran bl_sae find v(bl) at=$&t_sae
  meas tran blb_sae find v(blb) at=$&t_sae
  meas tran outn_end find v(xsense.outn) at=$&t_end
  meas tran outp_end find v(xsense.outp) at=$&t_end
  meas tran q_level find v(q) at=$&t_q
  if t_sae < 0 | bl_sae < -0.5 | blb_sae < -0.5 | outn_end < -0.5 | outp_end < -0.5 | q_level < -0.5
    let failed = failed + 1
  end
  if abs(bl_sae - blb_sae) < split_least
    let split_least = abs(bl_sae - blb_sae)
  end
  if (q_level - half) * (2 * expect[k] - 1) < 0.4 * supply | abs(outn_end - outp_end) < 0.9 * supply
    let errors = errors + 1
  end
  let k = k + 1
end

if started & failed = 0
  let split_mv = split_least * 1000
  echo "errors = $&errors"
  echo "split_at_sae_mv = $&split_mv"
else
  echo "starting state not proven or a measure failed, so no figures"
end
rusage all
.endc

.end
