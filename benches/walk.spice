* bazxing walk: tout delay against echo size, 2 uA to 20 mA
* --------------------------------------------------------------------------
* walk.spice
* tout delay against echo size
* --------------------------------------------------------------------------

.include channel.spice
.param vdd=1.2

* Echo peak at 6 ns, the shortest run that shows the latest edge at every corner.
* in, fmid and cg are the gates that follow in (xm1, xmfs, xmfa, xmfb, xmck),
* so post.py prints the highest of them.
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
save v(tout) v(in) v(xdut.tcmp) v(xdut.xtcomp.tfast) v(xdut.xtia.fmid) v(xdut.xtia.cg)
foreach level 2u 6.32u 20u 63.2u 200u 632u 2m 6.32m 20m
  alterparam amp = $level
  reset
  tran 20p 14n
  wrdata walk_{$level}.txt v(tout) v(in) v(xdut.tcmp) v(xdut.xtcomp.tfast) v(xdut.xtia.fmid) v(xdut.xtia.cg)
end
.endc

.end
