margins: write margin and read SNM of one pixel9t

.include ../ip/pixel9t.sp

.param state = 1
.csparam supply = {vdd}

* SUPPLIES
vcell vdd 0 {vdd}
vdrive drive 0 {vdd}
vcom_dac vcom_dac 0 {vito}
rcom vcom_dac vcom 50

* WORD LINE, HOLD AND BIT LINES
* Each write phase runs from 0 to 2 vdd. Its first half raises the word line over a holding cell,
* its second half pulls its own bit line from vdd to 0. Both phases rest at vdd, which is the read
* condition. The bit lines are ideal sources because their level is the measured quantity.
vphase_q phase_q 0 {vdd}
vphase_qb phase_qb 0 {vdd}
bwl_in wl_in 0 v = min(min(v(phase_q), v(phase_qb)), v(vdd))
xbuf_wl wl wl_in drive 0 sg13g2_buf_2
xbuf_holdb holdb drive drive 0 sg13g2_buf_2
bbl bl 0 v = v(vdd) - max(v(phase_q) - v(vdd), 0)
bblb blb 0 v = v(vdd) - max(v(phase_qb) - v(vdd), 0)

* CELL AND LOADS
xcell bl blb wl holdb vh el vdd 0 pixel9t
xpd1 vh holdb vdd vdd sg13_lv_pmos w=0.60u l=0.13u $ shared Hold PMOS, as in pixel_quad
clc el vcom 5f

* NODE FORCING
* For the butterfly one inner node is made to follow the other along a 45 degree line,
* q = qb - diag or qb = q + diag, through 1 ohm. This breaks the loop at that node alone, so each
* half is traced on the sample's own transistors with its real loads, and both halves land on the
* same diag grid. The resistors sit at 1e15 ohm while the latch runs on its own.
vdiag diag 0 0
bforce_q force_q 0 v = v(xcell.qb) - v(diag)
rforce_q force_q xcell.q 1e15
bforce_qb force_qb 0 v = v(xcell.q) + v(diag)
rforce_qb force_qb xcell.qb 1e15

* STARTING STATE
* Every node with a known level is set, not only q and qb. With q and qb alone the first point
* often fell back to gmin stepping, which can leave the latch metastable.
.nodeset v(xcell.q)={state * vdd} v(xcell.qb)={(1 - state) * vdd}
.nodeset v(bl)={vdd} v(blb)={vdd} v(wl)=0 v(holdb)={vdd} v(vh)={vdd} v(el)=0

.control
* Vectors made before the first analysis sit in the const plot and outlive every later plot.
let failed = 0
let double = 2 * supply
let low = -supply
let hold_limit = 0.9 * supply
let write_q = -1
let write_qb = -1
let sum_q = 0
let sum_qb = 0
let forcing_q = 1
let forcing_qb = 1
let start_q = 0
let start_qb = 0
let lobe_q_low = 0
let lobe_q_high = 0

* WRITE 0 TO Q
dc vphase_q 0 $&double 4m
let start = v(xcell.q)[0] - v(xcell.qb)[0]
if start <= hold_limit
  echo "write to q: latch does not hold a one at the first point, q - qb = $&start"
  let failed = failed + 1
end
let flip = -1
let level = -1
meas dc flip when v(xcell.q)=v(xcell.qb) cross=1
meas dc level find v(bl) when v(xcell.q)=v(xcell.qb) cross=1
if flip <= supply
  echo "write to q: no flip with the word line at vdd"
  let failed = failed + 1
end
let write_q = level
let last = length(v(xcell.q)) - 1
let finish = v(xcell.q)[last] - v(xcell.qb)[last]
if finish >= -hold_limit
  echo "write to q: cell not written at the last point, q - qb = $&finish"
  let failed = failed + 1
end

* BUTTERFLY, Q FORCED
alter rforce_q resistance = 1
dc vdiag $&low $&supply 4m
let sum_q = v(xcell.q) + v(xcell.qb)
let forcing_q = vecmax(abs(v(xcell.q) - v(xcell.qb) + v(diag)))
let start_q = v(xcell.q)[0] - v(xcell.qb)[0]
alter rforce_q resistance = 1e15

* BUTTERFLY, QB FORCED
alter rforce_qb resistance = 1
dc vdiag $&low $&supply 4m
let sum_qb = v(xcell.q) + v(xcell.qb)
let forcing_qb = vecmax(abs(v(xcell.q) - v(xcell.qb) + v(diag)))
let start_qb = v(xcell.q)[0] - v(xcell.qb)[0]
alter rforce_qb resistance = 1e15
if forcing_q > 1m | forcing_qb > 1m | start_q <= hold_limit | start_qb <= hold_limit
  echo "butterfly: forced node off its line by $&forcing_q and $&forcing_qb V"
  let failed = failed + 1
end

* SQUARES
* gap is twice the side of the square whose diagonal lies on this diag's line. Along rising diag
* it is positive beyond the stable point with q high, negative in the lobe with q high, positive
* in the lobe with q low and negative beyond the stable point with q low. A single crossing means
* one lobe is gone and the cell is monostable in read.
let gap = sum_q - sum_qb
let n = length(gap)
let rising = (gap[0, n - 2] lt 0) & (gap[1, n - 1] ge 0)
let falling = (gap[0, n - 2] ge 0) & (gap[1, n - 1] lt 0)
let crossings = floor(mean(rising + falling) * (n - 1) + 0.5)
let meta = vecmax(rising * (vector(n - 1) + 1))
if crossings = 3
  let index = vector(n)
  let lobe_q_low = vecmax(gap * (index ge meta))
  let lobe_q_high = vecmax(-gap * (index lt meta))
end
if crossings <> 3 & crossings <> 1 | gap[0] <= 0 | gap[n - 1] >= 0
  echo "butterfly: $&crossings crossings of the two halves, or the wrong ends"
  let failed = failed + 1
end

* WRITE 0 TO QB
* reset reloads the circuit with the other starting state, and the sample keeps its mismatch.
alterparam state = 0
reset
dc vphase_qb 0 $&double 4m
let start = v(xcell.q)[0] - v(xcell.qb)[0]
if start >= -hold_limit
  echo "write to qb: latch does not hold a zero at the first point, q - qb = $&start"
  let failed = failed + 1
end
let flip = -1
let level = -1
meas dc flip when v(xcell.q)=v(xcell.qb) cross=1
meas dc level find v(blb) when v(xcell.q)=v(xcell.qb) cross=1
if flip <= supply
  echo "write to qb: no flip with the word line at vdd"
  let failed = failed + 1
end
let write_qb = level
let last = length(v(xcell.q)) - 1
let finish = v(xcell.q)[last] - v(xcell.qb)[last]
if finish <= hold_limit
  echo "write to qb: cell not written at the last point, q - qb = $&finish"
  let failed = failed + 1
end

* FIGURES
echo "checks failed: $&failed"
if failed = 0
  let write_margin = 1000 * min(write_q, write_qb)
  let read_snm = 500 * min(lobe_q_low, lobe_q_high)
  let write_q_mv = 1000 * write_q
  let write_qb_mv = 1000 * write_qb
  let snm_q_low = 500 * lobe_q_low
  let snm_q_high = 500 * lobe_q_high
  echo "write_margin_mv = $&write_margin"
  echo "read_snm_mv = $&read_snm"
  echo "write_q_mv = $&write_q_mv"
  echo "write_qb_mv = $&write_qb_mv"
  echo "snm_q_low_mv = $&snm_q_low"
  echo "snm_q_high_mv = $&snm_q_high"
end
rusage all
.endc

.end
