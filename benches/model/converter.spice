* bazxing model: output converter of the timing comparator
* --------------------------------------------------------------------------
* converter.spice
* Converter sweep and edges with stage 4 forced
* --------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

vdd      vdd    0      {vdd}
iref     vdd    ibias  100u
xbias    ibias  vbn    vbp    vbg    vdd    0      bias
xtc      tin    tin    tcmp   vbn    vbp    vdd    0      tcomp
vtin     tin    0      0.8

* Stage 4 forced about its resting common mode, 0.32 V under vdd
.param low=-0.3
.param ramp=20p
vd       d      0      pwl(0 0.3 2n 0.3 {2n + ramp} {low})
e4p      xtc.y4p 0     vol='v(vdd) - 0.32 + v(d)/2'
e4n      xtc.y4n 0     vol='v(vdd) - 0.32 - v(d)/2'

.control
set num_threads=1
dc vd -0.3 0.3 0.002
wrdata converter_dc.txt v(xtc.bo) v(xtc.bi) v(xtc.tfast)

* steps, then ramps to -0.5 V
alterparam low = -0.3
reset
tran 2p 5n
wrdata converter_step1.txt v(xtc.bo) v(xtc.bi) v(xtc.tfast)
alterparam low = -0.1
reset
tran 2p 5n
wrdata converter_step2.txt v(xtc.bo) v(xtc.bi) v(xtc.tfast)
alterparam low = -0.5
alterparam ramp = 160p
reset
tran 2p 5n
wrdata converter_step3.txt v(xtc.bo) v(xtc.bi) v(xtc.tfast)
alterparam ramp = 400p
reset
tran 2p 5n
wrdata converter_step4.txt v(xtc.bo) v(xtc.bi) v(xtc.tfast)
alterparam ramp = 1000p
reset
tran 2p 5n
wrdata converter_step5.txt v(xtc.bo) v(xtc.bi) v(xtc.tfast)
alterparam ramp = 1600p
reset
tran 2p 5n
wrdata converter_step6.txt v(xtc.bo) v(xtc.bi) v(xtc.tfast)
.endc

.end
