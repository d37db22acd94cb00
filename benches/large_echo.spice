* bazxing large_echo: tout edges of 50 mA and 200 mA echoes against 2 uA
* --------------------------------------------------------------------------
* large_echo.spice
* Edges of echoes above the walk range
* --------------------------------------------------------------------------

.include channel.spice
.param vdd=1.2

* Echo peak at 6 ns, as in the walk bench
.param amp=2u
.param sigma=1.0617n
bapd 0 in i = amp*exp(-0.5*((time-6n)/sigma)^2)

vdd      vdd    0      {vdd}
xsource  ibias  vdd    bias_source
xnetwork in     vbl    apd_network
xdut     in     vbl    ibias  rearm  tout   armed  vdd    0      bazxing
xload    tout   armed  output_load

* Clearing rearm pulse
vrearm   rearm_s 0     pwl(0 {vdd} 3n {vdd} 3.05n 0)
rrearm   rearm_s rearm 50

.control
set num_threads=1
save v(tout) v(in)
foreach level 2u 50m 200m
  alterparam amp = $level
  reset
  tran 20p 14n
  wrdata large_{$level}.txt v(tout) v(in)
end
.endc

.end
