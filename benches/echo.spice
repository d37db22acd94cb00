* bazxing echo: 10 uA echo alone and 100 ns after a 20 mA echo
* --------------------------------------------------------------------------
* echo.spice
* Second-echo timing shift after 20 mA
* --------------------------------------------------------------------------

.include channel.spice
.include rearm_ctrl.spice
.param vdd=1.2

* 10 uA alone at 50 ns, then 20 mA at 250 ns and 10 uA at 350 ns
.param sigma=1.0617n
bapd 0 in i = 10u*exp(-0.5*((time-50n)/sigma)^2) + 20m*exp(-0.5*((time-250n)/sigma)^2)
+ + 10u*exp(-0.5*((time-350n)/sigma)^2)

vdd      vdd    0      {vdd}
xsource  ibias  vdd    bias_source
xnetwork in     vbl    apd_network
xdut     in     vbl    ibias  rearm  tout   armed  vdd    0      bazxing
xload    tout   armed  output_load

vclk     clk_s  0      pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk     clk_s  clk    50
vrst     rst_s  0      pwl(0 0 10n 0 10.05n {vdd})
rrst     rst_s  rst_n  50
vstart   start_s 0     pwl(0 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0)
rstart   start_s start 50
xctl     clk    rst_n  start  tout   rearm  vdd    0      rearm_ctrl_sim supply={vdd}

.control
set num_threads=1
save v(tout) v(rearm) v(xdut.tcmp)
tran 50p 400n
wrdata echo.txt v(tout) v(rearm) v(xdut.tcmp)
.endc

.end
