bias_startup: gm-tracking reference from a supply ramp, then its operating point
* --------------------------------------------------------------------------
* bias_startup.spice
* Bias block start-up, currents and headroom
* --------------------------------------------------------------------------

.include ../kit_tt.spice
.include ../../cells/bias.spice

.temp 27
.param supply = 1.2
.options method=gear reltol=1e-4

* --------------------------------------------------------------------------
* supply ramp and reference current
* --------------------------------------------------------------------------
vdd    vdd    0      dc {supply} pwl(0 0 10u {supply})
iref   vdd    ibias  100u
rref   vdd    ibias  1meg

xbias  ibias  vbn    vbp    vbg    vdd    0      bias

* unit copy of vbg held at 0.3 V, as the post-amplifier tails sit
xloadg loadg  vbg    0      0      sg13_lv_nmos w=10u l=0.5u ng=2
vloadg loadg  0      0.3

.control
set num_threads=1

* --------------------------------------------------------------------------
* start-up from vdd = 0
* --------------------------------------------------------------------------
save v(vdd) v(vbg) v(vbn) v(xbias.gst) v(xbias.gn1) i(vloadg)
tran 20n 40u uic
meas tran vdd_start_v find v(vdd) at=1n
meas tran vbg_end_v find v(vbg) at=40u
meas tran gst_end_v find v(xbias.gst) at=40u
meas tran unit_current find i(vloadg) at=40u
let settle_level = 0.9*vbg_end_v
meas tran vbg_settle_s when v(vbg)=settle_level rise=1
let unit_ua = -unit_current*1e6
echo "startup_vdd_at_zero_v = $&vdd_start_v"
echo "startup_vbg_v = $&vbg_end_v"
echo "startup_gst_v = $&gst_end_v"
echo "startup_unit_current_ua = $&unit_ua"
echo "startup_vbg_settle_s = $&vbg_settle_s"

* --------------------------------------------------------------------------
* operating point at full supply
* --------------------------------------------------------------------------
op
let unit_op = -i(vloadg)*1e6
let diode_op = @n.xbias.xmg6.nsg13_lv_nmos[ids]*1e6
let vbg_op = v(vbg)
let core_op = @n.xbias.xmg1.nsg13_lv_nmos[ids]*1e6
let gm_core = @n.xbias.xmg1.nsg13_lv_nmos[gm]*1e3
echo "vbg_v = $&vbg_op"
echo "diode_current_ua = $&diode_op"
echo "unit_current_at_0v3_ua = $&unit_op"
echo "core_current_ua = $&core_op"
echo "core_gm_ms = $&gm_core"
foreach device xmg1 xmg2 xmg6
  let margin = @n.xbias.{$device}.nsg13_lv_nmos[vds] - @n.xbias.{$device}.nsg13_lv_nmos[vdss]
  echo "vds_minus_vdsat_{$device}_v = $&margin"
end
foreach device xmg3 xmg4 xmg5
  let margin = @n.xbias.{$device}.nsg13_lv_pmos[vds] - @n.xbias.{$device}.nsg13_lv_pmos[vdss]
  echo "vds_minus_vdsat_{$device}_v = $&margin"
end
.endc

.end
