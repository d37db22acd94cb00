tcomp_offset: timing comparator crossing shift and delay D under mismatch
* --------------------------------------------------------------------------
* tcomp_offset.spice
* Timing comparator offset and delay D per seed
* --------------------------------------------------------------------------

.include ../kit_tt.spice
.include ../../cells/tcomp.spice

.param vdd = 1.2
.options method=gear reltol=1e-4

* --------------------------------------------------------------------------
* Supply and bias
* --------------------------------------------------------------------------
vdd   vdd  0    {vdd}
ibn   vdd  vbn  100u
xmbn  vbn  vbn  0    0   sg13_lv_nmos w=10u l=0.5u ng=2
ibp   vbp  0    100u
xmbp  vbp  vbp  vdd  vdd sg13_lv_pmos w=20u l=0.5u ng=4

* --------------------------------------------------------------------------
* Damped sine at the comparator input
* --------------------------------------------------------------------------
* 16 mV differential gives 15.9 mV/ns at the first zero crossing (7.222 ns),
* the slope of a 2 uA echo at tt. The follower output of the post-amplifier
* is modelled by 50 ohm.
.param amplitude = 16m
.param damping   = 1.6e8
vcm   cm   0    0.45
vsp   sp   cm   sin(0 { amplitude/2} 225meg 5n {damping})
vsn   sn   cm   sin(0 {-amplitude/2} 225meg 5n {damping})
rsp   sp   inp  50
rsn   sn   inn  50

* --------------------------------------------------------------------------
* Device under test
* --------------------------------------------------------------------------
xdut  inp  inn  tcmp vbn vbp vdd 0 tcomp

* arming comparator coupling and wire, estimate
xlp   inp  0    cparasitic c=0.4p
xln   inn  0    cparasitic c=0.4p

* arming logic input, estimate
xlt   tcmp 0    cparasitic c=15f

.control
set num_threads=1
save v(vdd) v(xdut.tfast) v(tcmp) i(vdd)
let pi = 3.14159265
let crossing = 5n + 0.5/225meg

* crossing shift of a small echo
tran 5p 9n 0 5p
let level = 0.5*v(vdd)[0]
let slope = 16m*2*pi*225meg*exp(-1.6e8*0.5/225meg)
meas tran idle avg i(vdd) from=1n to=4.5n
meas tran edge when v(xdut.tfast)=$&level fall=1 td=6.2n
let shift = (edge - crossing)*1e12
let offset = (edge - crossing)*slope*1e3
let current = -idle*1e3
echo "crossing_shift_ps = $&shift"
echo "input_referred_shift_mv = $&offset"
echo "supply_ma = $&current"
destroy all

* delay D on the second lobe of a large echo
* The run ends at 17 ns, because the delayed falling edge comes after 15 ns
* at the slow corners, where D is about 3 ns.
alterparam amplitude = 100m
reset
tran 5p 17n 0 5p
let level = 0.5*v(vdd)[0]
meas tran fast_rise when v(xdut.tfast)=$&level rise=1 td=9n
meas tran fast_fall when v(xdut.tfast)=$&level fall=1 td=10.5n
meas tran slow_rise when v(tcmp)=$&level rise=1 td=9.5n
meas tran slow_fall when v(tcmp)=$&level fall=1 td=11.5n
let delay_rise = (slow_rise - fast_rise)*1e12
let delay_fall = (slow_fall - fast_fall)*1e12
let delay_mismatch = delay_rise - delay_fall
echo "d_rise_ps = $&delay_rise"
echo "d_fall_ps = $&delay_fall"
echo "d_mismatch_ps = $&delay_mismatch"
.endc

.end
