* bazxing frontend: TIA and biquad crossing against echo size
* --------------------------------------------------------------------------
* frontend.spice
* TIA and biquad crossing against echo size
* --------------------------------------------------------------------------

.include channel.spice
.param vdd=1.2

* Echo peak at 15 ns
.param amp=2u
.param sigma=1.0617n
bapd 0 in i = amp*exp(-0.5*((time-15n)/sigma)^2)

vdd      vdd    0      {vdd}
xsource  ibias  vdd    bias_source
xnetwork in     vbl    apd_network

* TIA and biquad, loaded by the post-amplifier
xbias    ibias  vbn    vbp    vbg    vdd    0      bias
xtia     in     vbl    out    out    ref    vbn    vdd    0      tia
xbiquad  ref    out    bq_p   bq_n   cm1    cm1    cm2    cm2    vbn    vbp    vdd    0      biquad
xpostamp bq_p   bq_n   pa_p   pa_n   vbn    vbg    vdd    0      postamp
cpa_p    pa_p   0      0.6p
cpa_n    pa_n   0      0.6p

.control
set num_threads=1
save v(out) v(ref) v(bq_p) v(bq_n)
foreach level 2u 20u 200u 2m 20m
  alterparam amp = $level
  reset
  tran 10p 25n
  wrdata frontend_{$level}.txt v(out) v(ref) v(bq_p) v(bq_n)
end
.endc

.end
