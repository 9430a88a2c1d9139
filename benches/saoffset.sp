sense amplifier input offset testbench
* ----------------------------------------------------------------------------
* saoffset.sp  sense amplifier input offset with mismatch
* ----------------------------------------------------------------------------

* SBL minus SBLB in mV, set by the search
.param split = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vvddh  vddh  0  {vdd}
vvddp  vddp  0  {vdd}

* ----------------------------------------------------------------------------
* Bitlines and column mux
* ----------------------------------------------------------------------------

* The higher bitline stays at VDDH, as in a read, so the input common mode
* is the one a read decides at.
vbl0   bl0   0  {vdd - (abs(split) - split) / 2000}
vblb0  blb0  0  {vdd - (abs(split) + split) / 2000}

* column 0 selected, column 1 precharged, write path idle
xmux  bl0 blb0 vddp vddp 0 vddp 0 0 sbl sblb vddp vddp vddp 0 colmux

* ----------------------------------------------------------------------------
* Bench drivers
* ----------------------------------------------------------------------------

* output latch cleared
vhold  hold_src  0  pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
xhold  hold_src 0 0 vddh vddh  pch_hold  sky130_fd_sc_hd__buf_1

* SAE gate of the control block
vsae   sae_src   0  pwl(0 0 1.5n 0 1.6n {vdd})
xsae   0 sae_src 0 0 vddp vddp  sae  sky130_fd_sc_hd__and2b_2

* SAE wire of the drawn core, and the other seven sense amplifiers at 6 fF
* each (tt)
cwsae  sae  0  47.7f
clsae  sae  0  42f

* ----------------------------------------------------------------------------
* Sense amplifier and its load
* ----------------------------------------------------------------------------

xsa   sbl sblb sae pch_hold q qb vddp 0 sense_amp

xiso   qb 0 dout_h vddh 0 iso_gate
cwdout dout_h 0 10f

* ----------------------------------------------------------------------------
* Offset search
* ----------------------------------------------------------------------------

* DOUT_H high at the end of the run reads SBL above SBLB. The bracket starts
* at +-100 mV, is widened once to +-400 mV, and is then halved 10 times, to
* 0.2 mV (0.8 mV when widened). Each level is copied out of its plot and the
* plot destroyed, so the search vectors stay in the const plot and no stale
* value is read. A 20 ps step keeps the offset within 0.4 mV of a 5 ps run.
.csparam decide_level = {vdd / 2}

.control
save dout_h
let high = 100
let low  = -100
let tries = 0
let span_ok = 0

while tries < 2
  alterparam split = $&high
  reset
  tran 20p 6n
  let last = v(dout_h)[length(time) - 1]
  set level = "$&last"
  destroy all
  let out_high = $level

  alterparam split = $&low
  reset
  tran 20p 6n
  let last = v(dout_h)[length(time) - 1]
  set level = "$&last"
  destroy all
  let out_low = $level

  if out_high > decide_level
    if out_low < decide_level
      let span_ok = 1
      break
    end
  end
  let high = 400
  let low  = -400
  let tries = tries + 1
end

if span_ok = 1
  let step = 0
  while step < 10
    let middle = (high + low) / 2
    alterparam split = $&middle
    reset
    tran 20p 6n
    let last = v(dout_h)[length(time) - 1]
    set level = "$&last"
    destroy all
    let out_middle = $level
    if out_middle > decide_level
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let offset_mv = (high + low) / 2
  echo "offset_mv = $&offset_mv"
else
  echo "no decision change between -400 and 400 mV"
end

* processor time of the run, for the run-time table of the design review
* (reset starts a new circuit, so time covers the last transient alone, and
* totalcputime, printed as elapsed time, covers the whole run)
rusage time
rusage totalcputime
.endc

.end
