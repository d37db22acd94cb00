* bazxing function: one shot of three echoes with rearm_ctrl in the loop
* --------------------------------------------------------------------------
* function.spice
* One shot of three echoes, rearm_ctrl in the loop
* --------------------------------------------------------------------------

.include channel.spice
.include rearm_ctrl.spice
.param vdd=1.2

* Echoes of 2 uA, 20 mA and 20 uA, 200 ns apart
.param sigma=1.0617n
bapd 0 in i = 2u*exp(-0.5*((time-100n)/sigma)^2) + 20m*exp(-0.5*((time-300n)/sigma)^2)
+ + 20u*exp(-0.5*((time-500n)/sigma)^2)

vdd      vdd    0      {vdd}
xsource  ibias  vdd    bias_source
xnetwork in     vbl    apd_network
xdut     in     vbl    ibias  rearm  tout   armed  vdd    0      bazxing
xload    tout   armed  output_load

* Logic clock, reset and laser fire, each through 50 ohm
vclk     clk_s  0      pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk     clk_s  clk    50
vrst     rst_s  0      pwl(0 0 20n 0 20.05n {vdd})
rrst     rst_s  rst_n  50
vstart   start_s 0     pwl(0 0 50n 0 50.05n {vdd} 55n {vdd} 55.05n 0)
rstart   start_s start 50
xctl     clk    rst_n  start  tout   rearm  vdd    0      rearm_ctrl_sim supply={vdd}

.control
set num_threads=1
save v(tout) v(armed) v(rearm) v(xdut.tcmp)
tran 100p 650n
wrdata function.txt v(tout) v(armed) v(rearm) v(xdut.tcmp)
.endc

.end
