bitcell read static noise margin testbench
* ----------------------------------------------------------------------------
* snm.sp  read static noise margin of one bitcell
* ----------------------------------------------------------------------------
* Each half of the instance is traced in turn by forcing one storage node
* through its hierarchical name, holding q = qb + d while d is swept. At equal d
* the two curves lie on one 45 degree line, and half the gap in (q + qb) between
* them is the side of the square that fits there (Seevinck's rotated axes).
* Each lobe is searched on its own side of d = 0 only, because beyond the
* stable points the curves part again with the other lobe's sign.

.csparam vmax = {vdd}

* ----------------------------------------------------------------------------
* Cell in read bias
* ----------------------------------------------------------------------------

xcell bl blb wl vddh 0 bitcell
vddh  vddh 0 {vdd}
vwl   wl   0 {vdd}
vbl   bl   0 {vdd}
vblb  blb  0 {vdd}

* ----------------------------------------------------------------------------
* Node forcing
* ----------------------------------------------------------------------------

* q forced to qb + d
vshiftq  qset     xcell.qb 0
eq       fq       0        qset  0 1
rq       fq       xcell.q  1e-3

* qb forced to q - d, open until the second sweep
vshiftqb xcell.q  qbset    0
eqb      fqb      0        qbset 0 1
rqb      fqb      xcell.qb 1e12

.control
let vmin = -vmax

* inverter driving qb
dc vshiftq $&vmin $&vmax 2m
let d    = v(xcell.q) - v(xcell.qb)
let sum1 = v(xcell.q) + v(xcell.qb)

* inverter driving q
alter rq  = 1e12
alter rqb = 1e-3
dc vshiftqb $&vmin $&vmax 2m
* processor time of the run, for the run-time table of the design review
rusage time
let sum2 = v(xcell.q) + v(xcell.qb)

* lobes and margin
let gap   = dc1.sum1 - sum2
let upper = dc1.d gt 0
let lobe_q_high = 500 * vecmax(-gap * upper - (1 - upper))
let lobe_q_low  = 500 * vecmax(gap * (1 - upper) - upper)
let read_snm_mv = lobe_q_high
if lobe_q_low lt lobe_q_high
  let read_snm_mv = lobe_q_low
end
echo "lobe_q_high = $&lobe_q_high"
echo "lobe_q_low = $&lobe_q_low"
echo "read_snm_mv = $&read_snm_mv"
.endc

.end
