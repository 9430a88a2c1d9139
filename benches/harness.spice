* ----------------------------------------------------------------------------
* harness.spice  pin drivers and loads around the macro
* ----------------------------------------------------------------------------

.param vl={min(vddl, vdd)}

* ----------------------------------------------------------------------------
* Pin drivers, macro and loads
* ----------------------------------------------------------------------------

xd_clk  s_clk  clk  vbench 0 bench_driver
xd_pd   s_pd   pd   vbench 0 bench_driver
xd_we   s_we   we   vbench 0 bench_driver
xd_a4   s_a4   a4   vbench 0 bench_driver
xd_a3   s_a3   a3   vbench 0 bench_driver
xd_a2   s_a2   a2   vbench 0 bench_driver
xd_a1   s_a1   a1   vbench 0 bench_driver
xd_a0   s_a0   a0   vbench 0 bench_driver
xd_din7 s_din7 din7 vbench 0 bench_driver
xd_din6 s_din6 din6 vbench 0 bench_driver
xd_din5 s_din5 din5 vbench 0 bench_driver
xd_din4 s_din4 din4 vbench 0 bench_driver
xd_din3 s_din3 din3 vbench 0 bench_driver
xd_din2 s_din2 din2 vbench 0 bench_driver
xd_din1 s_din1 din1 vbench 0 bench_driver
xd_din0 s_din0 din0 vbench 0 bench_driver
xd_wm7  s_wm7  wm7  vbench 0 bench_driver
xd_wm6  s_wm6  wm6  vbench 0 bench_driver
xd_wm5  s_wm5  wm5  vbench 0 bench_driver
xd_wm4  s_wm4  wm4  vbench 0 bench_driver
xd_wm3  s_wm3  wm3  vbench 0 bench_driver
xd_wm2  s_wm2  wm2  vbench 0 bench_driver
xd_wm1  s_wm1  wm1  vbench 0 bench_driver
xd_wm0  s_wm0  wm0  vbench 0 bench_driver

xdut vddl vddh 0 clk pd we a4 a3 a2 a1 a0 din7 din6 din5 din4 din3 din2 din1 din0
+ wm7 wm6 wm5 wm4 wm3 wm2 wm1 wm0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ready dahram

xl_dout7 dout7 vbench 0 bench_load
xl_dout6 dout6 vbench 0 bench_load
xl_dout5 dout5 vbench 0 bench_load
xl_dout4 dout4 vbench 0 bench_load
xl_dout3 dout3 vbench 0 bench_load
xl_dout2 dout2 vbench 0 bench_load
xl_dout1 dout1 vbench 0 bench_load
xl_dout0 dout0 vbench 0 bench_load
xl_ready ready vbench 0 bench_load
