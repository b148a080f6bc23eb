First two March C- elements of the column's self-test logic on the transistor column, rows 30 to 33 across the bit-line cut

.include ../ip/pixel_column.sp
.include lib/column_harness.inc
.include lib/column_ones.inc

* COMMON ELECTRODE
vsource_vcom source_vcom 0 {vito}

* TESTER CLOCK, RESET AND START
* The clock rises at 2.5 ns + k x 5 ns. d_cosim moves the logic's pins 1 ns after a rising edge,
* so they keep the 5 ns grid of the cycle table.
vclock clock 0 pulse(0 {vdd} 2.4n 0.2n 0.2n 2.3n 5n)
vreset reset_n 0 pwl(0 0 1n 0 1.2n {vdd})
vstart start 0 pwl(0 0 3n 0 3.2n {vdd})

* SELF-TEST LOGIC
* The controller runs four words with the column's address and Hold widths inside
* benches/cosim/column_march_tester.sv, which places them on rows 30 to 33.
abridge_in [clock reset_n start open_q15 open_q14 open_q13 open_q12 open_q11 open_q10 open_q9 open_q8
+ open_q7 open_q6 open_q5 open_q4 open_q3 open_q2 open_q1 open_q0]
+ [clock_d reset_n_d start_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d
+ q2_d q1_d q0_d] logic_input
atester [clock_d reset_n_d start_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d
+ q3_d q2_d q1_d q0_d]
+ [a5_d a4_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d
+ d3_d d2_d d1_d d0_d pre_n_d wl_en_d we_d sae_d hold3_d hold2_d hold1_d hold0_d done_d fail_d] tester
abridge_pins [a5_d a4_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d
+ d5_d d4_d d3_d d2_d d1_d d0_d pre_n_d wl_en_d we_d sae_d hold3_d hold2_d hold1_d hold0_d done_d fail_d]
+ [source_a5 source_a4 source_a3 source_a2 source_a1 source_a0 source_d15 source_d14 source_d13
+ source_d12 source_d11 source_d10 source_d9 source_d8 source_d7 source_d6 source_d5 source_d4
+ source_d3 source_d2 source_d1 source_d0 source_pre_n source_wl_en source_we source_sae
+ source_hold3 source_hold2 source_hold1 source_hold0 done fail] logic_output

* The adc bridges default to 1 ns of delay, and 1 ps passes the clock and q on at once.
.model logic_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.1n t_fall=0.1n
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/column_march_tester.vvp"]

.options klu noinit reltol=5e-4

* STARTING STATE
* Every latch starts at one (lib/column_ones.inc), so the first element must flip rows 30 to 33.
.ic v(source_vcom)={vito} v(vcom)={vito}

.control
* XSPICE would otherwise cut trtol to 1 for the whole column.
set xtrtol=7
save v(vdd) v(a0) v(a5) v(pre_n) v(wl_en) v(we) v(sae) v(done) v(fail)
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(q{$b})
end
foreach bank 0 1 2 3
  foreach local 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach quad 0 1 2 3
      foreach cell 0 1 2 3
        save v(xcol.xcore.xbank{$bank}.xarray.xr{$local}q{$quad}_xc{$cell}_q) v(xcol.xcore.xbank{$bank}.xarray.xr{$local}q{$quad}_xc{$cell}_qb)
      end
    end
  end
end
tran 0.1n 277n 0 1n uic

* CYCLES
* Cycles 1 to 4 write 0 to rows 30 to 33, and cycles 5 to 12 read 0 and write 1 in each row in turn.
* Sentinels start at failing values, so a failed measure counts as an error.
let supply = 0
meas tran supply find v(vdd) at=5n
let half = 0.5 * supply
let missing = 0
* The pins sit at VDD/2 until the logic leaves reset, so falls are counted from the first rise.
let t_start = -1
let t_w0_end = -1
let t_end = -1
meas tran t_start when v(wl_en)=$&half rise=1
meas tran t_w0_end when v(wl_en)=$&half fall=4 td=$&t_start
meas tran t_end when v(wl_en)=$&half fall=12 td=$&t_start
if t_start < 0 | t_w0_end < 0 | t_end < 0
  let missing = missing + 1
end

* READS
* Each read must see its sae rise 5 ns after its wl_en rise at the column's pins, and 0 on every q
* 4 ns after that. The third read is the first through the lower strip.
let timing_errors = 0
let read_errors = 0
foreach n 1 2 3 4
  let cycle = 3 + 2 * $n
  let t_wl = -1
  let t_sae = -1
  meas tran t_wl when v(wl_en)=$&half rise=$&cycle
  meas tran t_sae when v(sae)=$&half rise=$n
  let gap = (t_sae - t_wl) * 1e9
  if t_wl < 0 | t_sae < 0 | gap < 4.7 | gap > 5.3
    let timing_errors = timing_errors + 1
  end
  echo "read $n: sae $&gap ns after wl_en"
  let t_read = t_sae + 4n
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = supply
    meas tran level find v(q{$b}) at=$&t_read
    if level > half
      let read_errors = read_errors + 1
    end
  end
end

* LATCHES
* Rows 30 to 33 must hold one before the first word line, 0 after the first element and 1 after
* the second. Every other row of the column must keep its one throughout.
let latch_errors = 0
let t_before = t_start - 1n
let t_zeros = t_w0_end + 2n
let t_ones = t_end + 2n
foreach bank 0 1 2 3
  foreach local 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let row = $bank * 16 + $local
    let marched = 0
    if row >= 30 & row <= 33
      let marched = 1
    end
    let row_start = latch_errors
    foreach quad 0 1 2 3
      foreach cell 0 1 2 3
        if marched = 1
          let vq = 0
          let vqb = 0
          meas tran vq find v(xcol.xcore.xbank{$bank}.xarray.xr{$local}q{$quad}_xc{$cell}_q) at=$&t_before
          meas tran vqb find v(xcol.xcore.xbank{$bank}.xarray.xr{$local}q{$quad}_xc{$cell}_qb) at=$&t_before
          if vq - vqb <= 0.9 * supply
            let latch_errors = latch_errors + 1
          end
        end
        let vq = 0
        let vqb = 0
        meas tran vq find v(xcol.xcore.xbank{$bank}.xarray.xr{$local}q{$quad}_xc{$cell}_q) at=$&t_zeros
        meas tran vqb find v(xcol.xcore.xbank{$bank}.xarray.xr{$local}q{$quad}_xc{$cell}_qb) at=$&t_zeros
        if marched = 1
          if vqb - vq <= 0.9 * supply
            let latch_errors = latch_errors + 1
          end
        else
          if vq - vqb <= 0.9 * supply
            let latch_errors = latch_errors + 1
          end
        end
        let vq = 0
        let vqb = 0
        meas tran vq find v(xcol.xcore.xbank{$bank}.xarray.xr{$local}q{$quad}_xc{$cell}_q) at=$&t_ones
        meas tran vqb find v(xcol.xcore.xbank{$bank}.xarray.xr{$local}q{$quad}_xc{$cell}_qb) at=$&t_ones
        if vq - vqb <= 0.9 * supply
          let latch_errors = latch_errors + 1
        end
      end
    end
    let row_errors = latch_errors - row_start
    echo "row $&row latch errors: $&row_errors"
  end
end

* CONTROLLER FLAG
* bist_fail must stay low through the element's four reads. An unknown flag sits at VDD/2.
let flag = supply
meas tran flag find v(fail) at=$&t_ones
let flag_errors = 0
if flag > 0.25 * supply
  let flag_errors = 1
end

echo "measures failed: $&missing"
echo "read_errors = $&read_errors"
echo "timing_errors = $&timing_errors"
echo "latch_errors = $&latch_errors"
echo "flag_errors = $&flag_errors"
if supply > 0.5
  let errors = missing + read_errors + timing_errors + latch_errors + flag_errors
  echo "errors = $&errors"
end
rusage all
.endc

.end
