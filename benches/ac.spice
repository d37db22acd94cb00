* bazxing ac: transimpedance and noise at the timing comparator input
* --------------------------------------------------------------------------
* ac.spice
* Transimpedance and noise at the comparator input
* --------------------------------------------------------------------------

.include channel.spice
.param vdd=1.2

iapd     0      in     dc 0 ac 1
vdd      vdd    0      {vdd}
xsource  ibias  vdd    bias_source
xnetwork in     vbl    apd_network
xdut     in     vbl    ibias  rearm  tout   armed  vdd    0      bazxing
xload    tout   armed  output_load
vrearm   rearm  0      {vdd}

.control
set num_threads=1

* The TIA has a second operating point with out well above in, which would
* give a false transimpedance, so its levels are printed for the check.
op
let tia_in = v(in)
let tia_out = v(xdut.tia_out)
echo "tia_levels $&tia_in $&tia_out"

ac dec 100 1meg 10g
wrdata ac_zt.txt mag(v(xdut.pa_p) - v(xdut.pa_n))
noise v(xdut.pa_p, xdut.pa_n) iapd dec 100 1meg 10g
setplot noise1
wrdata ac_noise.txt onoise_spectrum
.endc

.end
