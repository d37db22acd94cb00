* bazxing model: TIA static curves with in forced
* --------------------------------------------------------------------------
* tia_dc.spice
* TIA output and input current against in
* --------------------------------------------------------------------------
* The model bench replaces @HEADER@, @NETLIST@ and @ROOT@ with its own paths.

.include @HEADER@
.include @NETLIST@

vdd      vdd    0      {vdd}
iref     vdd    ibias  100u
xbias    ibias  vbn    vbp    vbg    vdd    0      bias
xtia     in     vbl    out    out    ref    vbn    vdd    0      tia
cvbl     vbl    0      100n
vin      in     0      0.53

* Output conductance from a 0.2 mA load either way
iload    out    0      0

.control
set num_threads=1
dc vin 0 1.6 0.01
let out0 = v(out)
let current = -i(vin)
alter iload dc = 0.2m
dc vin 0 1.6 0.01
let sink = v(out)
alter iload dc = -0.2m
dc vin 0 1.6 0.01
let source = v(out)
wrdata tia_dc.txt dc1.out0 dc1.current dc2.sink dc3.source
.endc

.end
