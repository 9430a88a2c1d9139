dahram fail-safe PD shifter bench
* ----------------------------------------------------------------------------
* failsafe.sp  fail-safe PD shifter current and VDDL loss
* ----------------------------------------------------------------------------

.include benches/bench_cells.spice

.param vl={min(vddl, vdd)}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* VDDL present for 300 ns, then lost at 10 V/us or slower, as a core
* regulator switching off would let it fall
vvddh  vddh   0 {vdd}
vvddl  vddl   0 pwl(0 {vl} 300n {vl} 400n 0)
vbench vbench 0 {vl}

* ----------------------------------------------------------------------------
* Shifter with PD low
* ----------------------------------------------------------------------------

vpd   pd_src 0 0
xdpd  pd_src pd     vbench 0 bench_driver
xdut  pd     pd_h   vddl vddh 0 ls_up_fs

* the sequencer's synchroniser input and its wire
xlpd  0 pd_h 0 0 vddh vddh  q_pd  sky130_fd_sc_hd__dfxtp_1
cwpd  pd_h 0 6f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save vddh vddl pd_h i(vvddh)
tran 0.1n 1u
* processor time of the run, for the run-time table of the design review
rusage time

meas tran vddh_level find v(vddh) at=10n
meas tran vddl_level find v(vddl) at=10n
let high_mid = vddh_level / 2
let low_mid  = vddl_level / 2

* Static VDDH current with PD low, once settled. A shifter stuck in
* power-down draws nothing, so that state is printed as a current no row
* can pass.
meas tran active_a avg i(vvddh) from=150n to=250n
meas tran pd_h_active find v(pd_h) at=250n
let active_ua = -active_a * 1e6
if pd_h_active > high_mid
  echo fail-safe output high with PD low and VDDL present
  let active_ua = 1e3
end
echo fs_active_ua = $&active_ua

* VDDL at half its level to PD_H at half of VDDH, as VDDL is lost
meas tran release trig v(vddl) val=$&low_mid fall=1 targ v(pd_h) val=$&high_mid rise=1
let release_ns = release * 1e9
echo fs_release_ns = $&release_ns
.endc

.end
