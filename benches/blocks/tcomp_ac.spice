tcomp_ac: timing comparator stage gains, poles and headroom
* --------------------------------------------------------------------------
* tcomp_ac.spice
* Timing comparator stage gains, poles and headroom
* --------------------------------------------------------------------------

.include ../kit_tt.spice
.include ../../cells/bias.spice
.include ../../cells/postamp.spice
.include ../../cells/tcomp.spice

.param vdd = 1.2
.options method=gear reltol=1e-4

* --------------------------------------------------------------------------
* Supply, bias and input
* --------------------------------------------------------------------------
vdd   vdd  0    {vdd}
iref  vdd  ibias 100u
xbias ibias vbn vbp vbg vdd 0 bias

* Post-amplifier output common mode, followers modelled by 50 ohm
vcm   cm   0    0.45
vsp   sp   cm   dc 0 ac  0.5
esn   sn   cm   sp   cm  -1
rsp   sp   inp  50
rsn   sn   inn  50

xtcmp inp  inn  tcmp vbn vbp vdd 0 tcomp

* arming comparator coupling and wire, estimate
xlp   inp  0    cparasitic c=0.4p
xln   inn  0    cparasitic c=0.4p
xlt   tcmp 0    cparasitic c=15f

.control
set num_threads=1

* headroom and current of every gain device
op
let supply_ma = -i(vdd)*1e3
echo "supply_ma = $&supply_ma"
foreach device xm1a xm1t xm2a xm2t xm3a xm3t xm4a xm4t xm5a xm5t
  let margin = @n.xtcmp.{$device}.nsg13_lv_nmos[vds] - @n.xtcmp.{$device}.nsg13_lv_nmos[vdss]
  let gm = @n.xtcmp.{$device}.nsg13_lv_nmos[gm]*1e3
  let gds = @n.xtcmp.{$device}.nsg13_lv_nmos[gds]*1e3
  let current = @n.xtcmp.{$device}.nsg13_lv_nmos[ids]*1e6
  echo "vds_minus_vdsat_{$device}_v = $&margin"
  echo "gm_{$device}_ms = $&gm"
  echo "gds_{$device}_ms = $&gds"
  echo "drain_current_{$device}_ua = $&current"
end
foreach device xm5c xm5d
  let margin = @n.xtcmp.{$device}.nsg13_lv_pmos[vds] - @n.xtcmp.{$device}.nsg13_lv_pmos[vdss]
  echo "vds_minus_vdsat_{$device}_v = $&margin"
end

* gain of each stage at the echo frequency, and its pole
ac dec 40 1meg 20g
let input = v(inp) - v(inn)
let first = mag(v(xtcmp.y1p) - v(xtcmp.y1n))/mag(input)
let second = mag(v(xtcmp.y2p) - v(xtcmp.y2n))/mag(v(xtcmp.y1p) - v(xtcmp.y1n))
let third = mag(v(xtcmp.y3p) - v(xtcmp.y3n))/mag(v(xtcmp.y2p) - v(xtcmp.y2n))
let fourth = mag(v(xtcmp.y4p) - v(xtcmp.y4n))/mag(v(xtcmp.y3p) - v(xtcmp.y3n))
let total = mag(v(xtcmp.y4p) - v(xtcmp.y4n))/mag(input)
meas ac first_gain find first at=225meg
meas ac second_gain find second at=225meg
meas ac third_gain find third at=225meg
meas ac fourth_gain find fourth at=225meg
meas ac total_gain find total at=225meg
meas ac first_peak max first from=50meg to=300meg
meas ac second_peak max second from=50meg to=300meg
let first_norm = first/first_peak
let second_norm = second/second_peak
let third_norm = third/third_gain
let fourth_norm = fourth/fourth_gain
meas ac first_pole_hz when first_norm=0.7071 fall=1 from=300meg
meas ac second_pole_hz when second_norm=0.7071 fall=1 from=300meg
meas ac third_pole_hz when third_norm=0.7071 fall=1 from=300meg
meas ac fourth_pole_hz when fourth_norm=0.7071 fall=1 from=300meg
.endc

.end
