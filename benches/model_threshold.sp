dahram model bench shifter threshold
* ----------------------------------------------------------------------------
* model_threshold.sp  lowest VDDL at which the up-shifters convert
* ----------------------------------------------------------------------------

* ls_up as it shifts DIN and ls_up_fs as it shifts PD, each driven like a
* pin and loaded by its register. The drawn bank holds the other ls_up.

.include benches/bench_cells.spice

.param vlow = 0.8

vvddh  vddh  0  {vdd}
vvddl  vddl  0  {vlow}
vin    in_src 0 pulse(0 {vlow} 20n 1n 1n 49n 100n)

xdrive in_src in vddl 0 bench_driver
xup    in 0 out_up vddl vddh 0 ls_up
xfs    in out_fs vddl vddh 0 ls_up_fs

xlup   0 out_up 0 0 vddh vddh  q_up  sky130_fd_sc_hd__dfxtp_1
xlfs   out_fs 0 vddh 0 0 vddh vddh  q_fs  sky130_fd_sc_hd__dfrtp_1
cwup   out_up 0 10f
cwfs   out_fs 0 10f

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------

* A shifter converts when its output is past 90% of VDDH within 25 ns of
* each input edge, a quarter of the clock period. The search halves a
* bracket of 0.3 V to 1.2 V eight times, to 3.5 mV. The top of the bracket
* is tried first, and a shifter that fails there stops the search.

.csparam vh = {vdd}

.control
save out_up out_fs
let low = 0.3
let high = 1.2
let step = 0
let top_ok = 1
while step < 9
  if step = 0
    let trial = high
  else
    let trial = (low + high) / 2
  end
  alterparam vlow = $&trial
  reset
  tran 50p 100n
  meas tran up_high find v(out_up) at=46n
  meas tran up_low  find v(out_up) at=96n
  meas tran fs_high find v(out_fs) at=46n
  meas tran fs_low  find v(out_fs) at=96n
  let result = 1
  if up_high < 0.9 * vh
    let result = 0
  end
  if fs_high < 0.9 * vh
    let result = 0
  end
  if up_low > 0.1 * vh
    let result = 0
  end
  if fs_low > 0.1 * vh
    let result = 0
  end
  set outcome = "$&result"
  destroy all
  let converts = $outcome
  if step = 0
    if converts = 0
      let top_ok = 0
      break
    end
  else
    if converts = 1
      let high = trial
    else
      let low = trial
    end
  end
  let step = step + 1
end
rusage time
if top_ok = 0
  echo "threshold_v = nan"
else
  echo "threshold_v = $&high"
end
.endc

.end
