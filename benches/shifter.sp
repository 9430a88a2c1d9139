shifter bank delay and skew testbench
* ----------------------------------------------------------------------------
* shifter.sp  delay and skew of the drawn shifter bank
* ----------------------------------------------------------------------------

.include spice/ls_bank.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vvddh   vddh    0  {vdd}
vvddl   vddl    0  {min(vddl, vdd)}
vdrive  vdrive  0  {min(vddl, vdd)}

* ----------------------------------------------------------------------------
* Bench drivers
* ----------------------------------------------------------------------------

* Two VDDL inverters on their own supply, sized like the shifter input
* drivers, so each pin sees a real source impedance and edge.
.subckt bench_driver in out vdd vss
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_driver

* CLK rises at 20 ns and every period after it. Addresses and WE change
* once, at the falling edges near 70 ns and 170 ns.
vclk   clk_src   0  pulse(0 {min(vddl, vdd)} 20n 1n 1n 49n 100n)
vdata  data_src  0  pulse(0 {min(vddl, vdd)} 70n 1n 1n 99n 200n)
vpd    pd_src    0  0

xdclk  clk_src   clk   vdrive 0  bench_driver
xdwe   data_src  we    vdrive 0  bench_driver
xda4   data_src  a4    vdrive 0  bench_driver
xda3   data_src  a3    vdrive 0  bench_driver
xda2   data_src  a2    vdrive 0  bench_driver
xda1   data_src  a1    vdrive 0  bench_driver
xda0   data_src  a0    vdrive 0  bench_driver
xdpd   pd_src    pd    vdrive 0  bench_driver

* read data from a VDDH inverter, as the isolation gate drives it
vdout  dout_src  0  pulse(0 {vdd} 40n 1n 1n 49n 100n)
xdout  dout_src  0 0 vddh vddh  dout0_h  sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Bank under test
* ----------------------------------------------------------------------------

xbank clk we a4 a3 a2 a1 a0 pd clk_h we_h a4_h a3_h a2_h a1_h a0_h
+ dout0_h dout0 vddl vddh 0 ls_bank

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* CLK_H into the clock buffer and the two control flops
xlcb  clk_h 0 0 vddh vddh  clk_buf  sky130_fd_sc_hd__clkbuf_4
xlfp  clk_h 0 vddh 0 0 vddh vddh  q_rise  sky130_fd_sc_hd__dfrtp_1
xlfn  clk_h 0 vddh 0 0 vddh vddh  q_fall  sky130_fd_sc_hd__dfrtn_1
cwclk clk_h 0 15f

* WE_H and the address into their register D pins
xlwe  0 we_h 0 0 vddh vddh  q_we  sky130_fd_sc_hd__dfxtp_1
xla4  0 a4_h 0 0 vddh vddh  q_a4  sky130_fd_sc_hd__dfxtp_1
xla3  0 a3_h 0 0 vddh vddh  q_a3  sky130_fd_sc_hd__dfxtp_1
xla2  0 a2_h 0 0 vddh vddh  q_a2  sky130_fd_sc_hd__dfxtp_1
xla1  0 a1_h 0 0 vddh vddh  q_a1  sky130_fd_sc_hd__dfxtp_1
xla0  0 a0_h 0 0 vddh vddh  q_a0  sky130_fd_sc_hd__dfxtp_1
cwwe  we_h 0 10f
cwa4  a4_h 0 10f
cwa3  a3_h 0 10f
cwa2  a2_h 0 10f
cwa1  a1_h 0 10f
cwa0  a0_h 0 10f

* DOUT0 into one VDDL gate of the core
xlop  dout_load dout0 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlon  dout_load dout0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwdout dout0 0 10f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Steps are held to 50 ps below VDDL 1 V, where the delays are 1.5 to 6 ns,
* and to 20 ps above it, where the skew row compares delays under 1 ns
* (design review, section 2.11)
.csparam tcap={min(vddl, vdd) < 1 ? 50e-12 : 20e-12}

.control
save clk we a4 a3 a2 a1 a0 clk_h we_h a4_h a3_h a2_h a1_h a0_h dout0_h dout0 vddh vddl
tran 20p 220n 0 $&tcap
* processor time of the run, for the run-time table of the design review
rusage time

meas tran vddh_level find v(vddh) at=10n
meas tran vddl_level find v(vddl) at=10n
let high_mid = vddh_level / 2
let low_mid  = vddl_level / 2

* CLK: second rising edge near 120 ns, second falling edge near 170 ns
meas tran rise_clk trig v(clk) val=$&low_mid td=100n rise=1 targ v(clk_h) val=$&high_mid td=100n rise=1
meas tran fall_clk trig v(clk) val=$&low_mid td=150n fall=1 targ v(clk_h) val=$&high_mid td=150n fall=1

* WE and address: rising near 70 ns, falling near 170 ns
meas tran rise_we trig v(we) val=$&low_mid td=50n rise=1 targ v(we_h) val=$&high_mid td=50n rise=1
meas tran fall_we trig v(we) val=$&low_mid td=150n fall=1 targ v(we_h) val=$&high_mid td=150n fall=1
meas tran rise_a4 trig v(a4) val=$&low_mid td=50n rise=1 targ v(a4_h) val=$&high_mid td=50n rise=1
meas tran fall_a4 trig v(a4) val=$&low_mid td=150n fall=1 targ v(a4_h) val=$&high_mid td=150n fall=1
meas tran rise_a3 trig v(a3) val=$&low_mid td=50n rise=1 targ v(a3_h) val=$&high_mid td=50n rise=1
meas tran fall_a3 trig v(a3) val=$&low_mid td=150n fall=1 targ v(a3_h) val=$&high_mid td=150n fall=1
meas tran rise_a2 trig v(a2) val=$&low_mid td=50n rise=1 targ v(a2_h) val=$&high_mid td=50n rise=1
meas tran fall_a2 trig v(a2) val=$&low_mid td=150n fall=1 targ v(a2_h) val=$&high_mid td=150n fall=1
meas tran rise_a1 trig v(a1) val=$&low_mid td=50n rise=1 targ v(a1_h) val=$&high_mid td=50n rise=1
meas tran fall_a1 trig v(a1) val=$&low_mid td=150n fall=1 targ v(a1_h) val=$&high_mid td=150n fall=1
meas tran rise_a0 trig v(a0) val=$&low_mid td=50n rise=1 targ v(a0_h) val=$&high_mid td=50n rise=1
meas tran fall_a0 trig v(a0) val=$&low_mid td=150n fall=1 targ v(a0_h) val=$&high_mid td=150n fall=1

* down-shifter: DOUT0_H falls near 41 ns and rises near 91 ns
meas tran dout_rise trig v(dout0_h) val=$&high_mid td=30n rise=1 targ v(dout0) val=$&low_mid td=30n rise=1
meas tran dout_fall trig v(dout0_h) val=$&high_mid td=30n fall=1 targ v(dout0) val=$&low_mid td=30n fall=1

* one line per shifter and edge, in ns
foreach pin clk we a4 a3 a2 a1 a0
  let rise = rise_$pin * 1e9
  let fall = fall_$pin * 1e9
  let skew = 100 * (rise / fall - 1)
  let delay = rise
  if fall > rise
    let skew = 100 * (fall / rise - 1)
    let delay = fall
  end
  echo delay_ns = $&delay
  echo rise_ns = $&rise
  echo fall_ns = $&fall
  echo skew_pct = $&skew
end
let dout_rise_ns = dout_rise * 1e9
let dout_fall_ns = dout_fall * 1e9
echo dout_rise_ns = $&dout_rise_ns
echo dout_fall_ns = $&dout_fall_ns
.endc

.end
