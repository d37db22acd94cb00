* --------------------------------------------------------------------------
* bazxing.spice
* Receiver channel top level
* --------------------------------------------------------------------------

.subckt bazxing in vbl ibias rearm tout armed vdd vss

xbias     ibias  vbn    vbp    vbg    vdd    vss    bias

* The TIA inverts, so the dummy output drives the positive input.
* Its load reference stays on vbn. On vbg the load current fell by 38 % at
* ss_cold and the 20 mA echo crossed 38 ps later, with no gain in flatness.
xtia      in     vbl    tia_out tia_out tia_ref vbn vdd vss tia
xbiquad   tia_ref tia_out bq_p bq_n  cm1    cm1    cm2    cm2    vbn    vbp    vdd    vss    biquad
xpostamp  bq_p   bq_n   pa_p   pa_n   vbn    vbg    vdd    vss    postamp
xtcomp    pa_p   pa_n   tcmp   vbn    vbp    vdd    vss    tcomp
xacomp    pa_p   pa_n   tcmp   rearm  tout   armed  vbn    vbp    vbg    vdd    vss    acomp

.ends bazxing
