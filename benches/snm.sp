bitcell static noise margin testbench
* ----------------------------------------------------------------------------
* snm.sp  read and hold static noise margins of one bitcell
* ----------------------------------------------------------------------------
* Each half of the instance is traced in turn by forcing one storage node
* through its hierarchical name, holding q = qb + d while d is swept. At equal d
* the two curves lie on one 45 degree line, and half the gap in (q + qb) between
* them is the side of the square that fits there (Seevinck's rotated axes).
* Each lobe is searched on its own side of d = 0 only, because beyond the
* stable points the curves part again with the other lobe's sign.

* VRET, the lowest VDDH of the retention at VRET (dahram datasheet, section 10)
.param vret=0.7

* 1 searches for the data retention voltage, outside CI
.param search=0

.csparam vmax   = {vdd}
.csparam vret   = {vret}
.csparam passes = {search ? 9 : 1}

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

* ----------------------------------------------------------------------------
* Hold margin at VRET and the data retention voltage
* ----------------------------------------------------------------------------

* The first pass is at VRET. With search set, eight more bisect the supply
* between 0 and VRET for the lowest level with a hold margin above zero, the
* retention voltage of this sample. Loop state is kept in shell variables,
* since each sweep is a new plot.
alter vwl dc = 0
set supply = $&vret
set low = 0
set high = $&vret
set pass = 0
while $pass lt $&passes
  alter vddh dc = $supply
  alter vbl dc = $supply
  alter vblb dc = $supply

  alter rq  = 1e-3
  alter rqb = 1e12
  dc vshiftq -$supply $supply 2m
  let d    = v(xcell.q) - v(xcell.qb)
  let sum1 = v(xcell.q) + v(xcell.qb)
  set first = $curplot

  alter rq  = 1e12
  alter rqb = 1e-3
  dc vshiftqb -$supply $supply 2m
  let sum2  = v(xcell.q) + v(xcell.qb)
  let gap   = {$first}.sum1 - sum2
  let upper = {$first}.d gt 0
  let high_lobe = 500 * vecmax(-gap * upper - (1 - upper))
  let low_lobe  = 500 * vecmax(gap * (1 - upper) - upper)
  let margin = high_lobe
  if low_lobe lt high_lobe
    let margin = low_lobe
  end

  if $pass eq 0
    echo "hold_snm_mv = $&margin"
  else
    if margin gt 0
      set high = $supply
    else
      set low = $supply
    end
  end
  let next = ($low + $high) / 2
  set supply = "$&next"
  let count = $pass + 1
  set pass = "$&count"
end
* processor time of the run, for the run-time table of the design review
rusage time
if passes gt 1
  let drv_mv = 1000 * $high
  echo "drv_mv = $&drv_mv"
end
.endc

.end
