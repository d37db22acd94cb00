* bazxing startup: supply ramp from zero, then operating points and latches
* --------------------------------------------------------------------------
* startup.spice
* Supply ramp from zero, operating points and latches
* --------------------------------------------------------------------------

.include channel.spice
.param vdd=1.2

* The supply rises as 1 - exp(-t / 2.5 us), 98 % at 10 us. A linear ramp's
* corner stopped the run on a too small time step (design failure 81).
vdd      vdd    0      exp(0 {vdd} 0 2.5u 1 1u)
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
tran 10n 100u uic
wrdata startup.txt v(vdd) v(in) v(vbl) v(xdut.tia_out) v(xdut.tia_ref) v(xdut.bq_p) v(xdut.bq_n) v(xdut.vbn) v(xdut.vbp) v(xdut.vbg) v(armed) v(tout)
.endc

.end
