postamp_ac: post-amplifier operating point, gain and bandwidth
* --------------------------------------------------------------------------
* postamp_ac.spice
* Post-amplifier operating point, gain and bandwidth
* --------------------------------------------------------------------------

.include ../kit_tt.spice
.include ../../cells/bias.spice
.include ../../cells/postamp.spice
.include ../../cells/tcomp.spice

.temp 27
.param supply = 1.2

* --------------------------------------------------------------------------
* supply and bias
* --------------------------------------------------------------------------
vdd   vdd  0    {supply}
iref  vdd  ibias 100u
xbias ibias vbn vbp vbg vdd 0 bias

* --------------------------------------------------------------------------
* input at the biquad output common mode
* --------------------------------------------------------------------------
vcm   cm   0    0.70
vsp   sp   cm   dc 0 ac  0.5
* The negative side mirrors vsp, so the DC sweep keeps the common mode.
esn   sn   cm   sp   cm  -1
rsp   sp   inp  100
rsn   sn   inn  100

* --------------------------------------------------------------------------
* device under test and its loads
* --------------------------------------------------------------------------
xpost inp  inn  outp outn vbn vbg vdd 0 postamp
xtcmp outp outn tcmp vbn vbp vdd 0 tcomp

* arming comparator coupling and wire, estimate
xlp   outp 0    cparasitic c=0.4p
xln   outn 0    cparasitic c=0.4p

* arming logic input, estimate
xlt   tcmp 0    cparasitic c=15f

.control
set num_threads=1

* --------------------------------------------------------------------------
* operating point
* --------------------------------------------------------------------------
op
let supply_current = -i(vdd)
let postamp_ma = (@n.xpost.xm1t.nsg13_lv_nmos[ids] + @n.xpost.xm2t.nsg13_lv_nmos[ids] + @n.xpost.xm3ta.nsg13_lv_nmos[ids] + @n.xpost.xm3tb.nsg13_lv_nmos[ids])*1e3
echo "postamp_current_ma = $&postamp_ma"
foreach device xmcr xm1a xm1b xm1t xm2a xm2b xm2t xm3a xm3b xm3ta xm3tb
  let margin = @n.xpost.{$device}.nsg13_lv_nmos[vds] - @n.xpost.{$device}.nsg13_lv_nmos[vdss]
  let current = @n.xpost.{$device}.nsg13_lv_nmos[ids]*1e6
  echo "vds_minus_vdsat_{$device}_v = $&margin"
  echo "drain_current_{$device}_ua = $&current"
end
let first_cm = v(xpost.x1p)
let second_cm = v(xpost.x2p)
let output_cm = v(outp)
echo "first_pair_output_cm_v = $&first_cm"
echo "second_pair_output_cm_v = $&second_cm"
echo "output_cm_v = $&output_cm"

* --------------------------------------------------------------------------
* small-signal gain, bandwidth and pole of each node
* --------------------------------------------------------------------------
* Gains are read at 200 MHz, because the 70 MHz input coupling removes the
* low-frequency gain.
ac dec 40 1meg 20g
let gain = mag(v(outp)-v(outn))
let gain_db = db(gain)
meas ac gain_200mhz find gain at=200meg
let corner_db = db(gain_200mhz) - 3
meas ac f3db_hz when gain_db=corner_db fall=1
let first = mag(v(xpost.x1p)-v(xpost.x1n))/mag(v(inp)-v(inn))
let second = mag(v(xpost.x2p)-v(xpost.x2n))/mag(v(xpost.x1p)-v(xpost.x1n))
let follower = mag(v(outp)-v(outn))/mag(v(xpost.x2p)-v(xpost.x2n))
meas ac first_gain find first at=200meg
meas ac second_gain find second at=200meg
meas ac follower_gain find follower at=200meg
let first_norm = first/first_gain
let second_norm = second/second_gain
let follower_norm = follower/follower_gain
meas ac first_pole_hz when first_norm=0.7071 fall=1
meas ac second_pole_hz when second_norm=0.7071 fall=1
meas ac output_pole_hz when follower_norm=0.7071 fall=1
let input_cap = -imag(i(vsp))/(2*pi*frequency)*1e15
meas ac input_cap_ff find input_cap at=200meg

.endc

.end
