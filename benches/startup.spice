* bazxing startup: supply ramp from zero, then operating points and latches
* --------------------------------------------------------------------------
* startup.spice
* Supply ramp from zero, operating points and latches
* --------------------------------------------------------------------------

.include channel.spice
.param vdd=1.2

vdd      vdd    0      pwl(0 0 10u {vdd})
xsource  ibias  vdd    bias_source
xnetwork in     vbl    apd_network
xdut     in     vbl    ibias  rearm  tout   armed  vdd    0      bazxing
xload    tout   armed  output_load

* Clearing rearm pulse once the supply is up
vrearm   rearm_s 0     pwl(0 0 90u 0 90.0001u {vdd} 90.1u {vdd} 90.1001u 0)
rrearm   rearm_s rearm 50

.control
set num_threads=1
save v(vdd) v(in) v(vbl) v(xdut.tia_out) v(xdut.tia_ref) v(xdut.bq_p) v(xdut.bq_n) v(xdut.vbn) v(xdut.vbp) v(xdut.vbg) v(armed) v(tout)
* With the default 10 ns ceiling on the time step the run stopped with a too
* small step near the end of the supply ramp at ff_cold, and with 20 ns at tt.
tran 10n 100u 0 15n uic
wrdata startup.txt v(vdd) v(in) v(vbl) v(xdut.tia_out) v(xdut.tia_ref) v(xdut.bq_p) v(xdut.bq_n) v(xdut.vbn) v(xdut.vbp) v(xdut.vbg) v(armed) v(tout)
.endc

.end
