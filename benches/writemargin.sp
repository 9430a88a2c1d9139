bitcell write margin testbench
* ----------------------------------------------------------------------------
* writemargin.sp  write trip level of one bitcell with mismatch
* ----------------------------------------------------------------------------

* Each side is swept on its own, BL from VDDH to 0 with q high, then BLB
* with q low. A side's margin is the highest level of the falling bitline at
* which the cell has flipped. The nodeset picks the state, and alterparam
* moves it to the other side between the sweeps.
*
* Sweeps run downward from the nodeset state only. ngspice falls back to
* that state wherever it still exists (a rising sweep flips the cell back at
* the same level), so a sweep cannot carry a written state into the next.
.param state = 1

* ----------------------------------------------------------------------------
* Cell with the wordline at VDDH
* ----------------------------------------------------------------------------

xcell bl blb wl vddh 0 bitcell
vvddh vddh 0 {vdd}
vwl   wl   0 {vdd}
vbl   bl   0 {vdd}
vblb  blb  0 {vdd}

.nodeset v(xcell.q)={state * vdd} v(xcell.qb)={(1 - state) * vdd}

.csparam vmax = {vdd}

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------

.control
save bl blb xcell.q xcell.qb

* q written low from BL
dc vbl $&vmax 0 -1m
let flipped = v(xcell.q) lt v(xcell.qb)
let margin = 1000 * vecmax(flipped * v(bl))
set level = "$&margin"
destroy all
let bl_margin_mv = $level

* qb written low from BLB
alterparam state = 0
reset
dc vblb $&vmax 0 -1m
let flipped = v(xcell.qb) lt v(xcell.q)
let margin = 1000 * vecmax(flipped * v(blb))
set level = "$&margin"
destroy all
let blb_margin_mv = $level

* processor time of the run, for the run-time table of the design review
* (reset starts a new circuit, so time covers the second sweep alone, and
* totalcputime, printed as elapsed time, covers the whole run)
rusage time
rusage totalcputime

let write_margin_mv = bl_margin_mv
if blb_margin_mv lt bl_margin_mv
  let write_margin_mv = blb_margin_mv
end
echo "bl_margin_mv = $&bl_margin_mv"
echo "blb_margin_mv = $&blb_margin_mv"
echo "write_margin_mv = $&write_margin_mv"
.endc

.end
