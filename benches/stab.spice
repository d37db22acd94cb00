* bazxing stab: loop gain of the TIA and of each CMFB loop
* --------------------------------------------------------------------------
* stab.spice
* Loop gain of the TIA and of each CMFB loop
* --------------------------------------------------------------------------
* Each loop is broken by a double-injection probe (a 0 V source and a
* current source at one node), so the operating point is that of the
* closed loop.

.include channel.spice
.param vdd=1.2
.param vt=0 it=0 v1=0 i1=0 v2=0 i2=0

vdd      vdd    0      {vdd}
xsource  ibias  vdd    bias_source
xnetwork in     vbl    apd_network
xload    tout   armed  output_load
vrearm   rearm  0      {vdd}

xbias    ibias  vbn    vbp    vbg    vdd    0      bias
xtia     in     vbl    out    fbk    ref    vbn    vdd    0      tia
xbiquad  ref    out    bq_p   bq_n   c1o    c1i    c2o    c2i    vbn    vbp    vdd    0      biquad
xpostamp bq_p   bq_n   pa_p   pa_n   vbn    vbg    vdd    0      postamp
xtcomp   pa_p   pa_n   tcmp   vbn    vbp    vdd    0      tcomp
xacomp   pa_p   pa_n   tcmp   rearm  tout   armed  vbn    vbp    vbg    vdd    0      acomp

* Probes
vtia     out    fbk    dc 0 ac {vt}
itia     0      fbk    dc 0 ac {it}
vcm1     c1o    c1i    dc 0 ac {v1}
icm1     0      c1i    dc 0 ac {i1}
vcm2     c2o    c2i    dc 0 ac {v2}
icm2     0      c2i    dc 0 ac {i2}

.control
set num_threads=1
save v(out) v(fbk) v(c1o) v(c1i) v(c2o) v(c2i) i(vtia) i(vcm1) i(vcm2)

alterparam vt=1
reset
ac dec 50 1meg 20g
wrdata stab_tia_v.txt v(out) v(fbk)
alterparam vt=0
alterparam it=1
reset
ac dec 50 1meg 20g
wrdata stab_tia_i.txt i(vtia)
alterparam it=0

alterparam v1=1
reset
ac dec 50 1meg 20g
wrdata stab_cm1_v.txt v(c1o) v(c1i)
alterparam v1=0
alterparam i1=1
reset
ac dec 50 1meg 20g
wrdata stab_cm1_i.txt i(vcm1)
alterparam i1=0

alterparam v2=1
reset
ac dec 50 1meg 20g
wrdata stab_cm2_v.txt v(c2o) v(c2i)
alterparam v2=0
alterparam i2=1
reset
ac dec 50 1meg 20g
wrdata stab_cm2_i.txt i(vcm2)
.endc

.end
