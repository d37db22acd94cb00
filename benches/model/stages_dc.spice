* bazxing model: limiting curves of the biquad and every pair
* --------------------------------------------------------------------------
* stages_dc.spice
* Forced-gate sweeps of the limiting stages
* --------------------------------------------------------------------------
* Each pair's gates are forced about the node that their coupling resistors
* return to, so the sweep passes no coupling capacitor.

.include @HEADER@
.include @NETLIST@

vdd      vdd    0      {vdd}
iref     vdd    ibias  100u
xbias    ibias  vbn    vbp    vbg    vdd    0      bias
xbq      bin    bin    bq_p   bq_n   cm1    cm1    cm2    cm2    vbn    vbp    vdd    0      biquad
vbin     bin    0      0.535
xpa      pin    pin    pa_p   pa_n   vbn    vbg    vdd    0      postamp
vpin     pin    0      0.8
xtc      tin    tin    tcmp   vbn    vbp    vdd    0      tcomp
vtin     tin    0      0.8

vd       d      0      0
ebp      xbq.gate_p 0  vol='v(xbq.cm_bias) + v(d)/2'
ebn      xbq.gate_n 0  vol='v(xbq.cm_bias) - v(d)/2'
epp      xpa.gp 0      vol='v(xpa.cm) + v(d)/2'
epn      xpa.gn 0      vol='v(xpa.cm) - v(d)/2'
e1p      xtc.a1p 0     vol='v(xtc.vcm) + v(d)/2'
e1n      xtc.a1n 0     vol='v(xtc.vcm) - v(d)/2'
e2p      xtc.a2p 0     vol='v(xtc.vcm) + v(d)/2'
e2n      xtc.a2n 0     vol='v(xtc.vcm) - v(d)/2'
e3p      xtc.a3p 0     vol='v(xtc.m2) + v(d)/2'
e3n      xtc.a3n 0     vol='v(xtc.m2) - v(d)/2'
e4p      xtc.a4p 0     vol='v(xtc.m3) + v(d)/2'
e4n      xtc.a4n 0     vol='v(xtc.m3) - v(d)/2'

.control
set num_threads=1
dc vd -0.4 0.4 0.002
let d_bq = v(bq_p) - v(bq_n)
let d_x1 = v(xpa.x1p) - v(xpa.x1n)
let d_pa = v(pa_p) - v(pa_n)
let d_y1 = v(xtc.y1p) - v(xtc.y1n)
let d_y2 = v(xtc.y2p) - v(xtc.y2n)
let d_y3 = v(xtc.y3p) - v(xtc.y3n)
let d_y4 = v(xtc.y4p) - v(xtc.y4n)
wrdata stages_dc.txt d_bq d_x1 d_pa d_y1 d_y2 d_y3 d_y4
.endc

.end
