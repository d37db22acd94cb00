tcomp_echo: timing comparator recovery after a 20 mA echo in the channel
* --------------------------------------------------------------------------
* tcomp_echo.spice
* Timing comparator recovery and delay D on channel echoes
* --------------------------------------------------------------------------

.include ../channel.spice
.param vdd=1.2

* 10 uA alone at 50 ns, then 20 mA at 250 ns and 10 uA at 350 ns
.param sigma=1.0617n
bapd 0 in i = 10u*exp(-0.5*((time-50n)/sigma)^2) + 20m*exp(-0.5*((time-250n)/sigma)^2)
+ + 10u*exp(-0.5*((time-350n)/sigma)^2)

vdd      vdd    0      {vdd}
xsource  ibias  vdd    bias_source
xnetwork in     vbl    apd_network
xdut     in     vbl    ibias  rearm  tout   armed  vdd    0      bazxing
xload    tout   armed  output_load

* The latches are held clear, because only tfast and tcmp are judged here.
vrearm   rearm  0      {vdd}

.control
set num_threads=1
save v(vdd) v(xdut.xtcomp.tfast) v(xdut.tcmp) v(xdut.pa_p) v(xdut.pa_n)
+ v(xdut.xtcomp.a1p) v(xdut.xtcomp.a1n)
tran 20p 400n 0 20p
let level = 0.5*v(vdd)[0]

* crossing of each 10 uA echo
meas tran alone when v(xdut.xtcomp.tfast)=$&level fall=1 td=50n
meas tran after when v(xdut.xtcomp.tfast)=$&level fall=1 td=350n
let shift = (after - 350n - alone + 50n)*1e12
echo "shift_10u_ps = $&shift"

* same at the comparator input, which shows the shift the chain ahead brings
let input = v(xdut.pa_p) - v(xdut.pa_n)
meas tran input_alone when input=0 fall=1 td=50n
meas tran input_after when input=0 fall=1 td=350n
let input_shift = (input_after - 350n - input_alone + 50n)*1e12
echo "input_shift_10u_ps = $&input_shift"

* first lobe of the 20 mA echo
* It is taken behind the input coupling from 2 mV up to the crossing, because
* tfast may already be high at rest when no noise is simulated.
let coupled = v(xdut.xtcomp.a1p) - v(xdut.xtcomp.a1n)
meas tran lobe_rise when coupled=2m rise=1 td=240n
meas tran lobe_fall when coupled=0 fall=1 td=$&lobe_rise
let lobe = (lobe_fall - lobe_rise)*1e12
echo "lobe_high_20m_ps = $&lobe"

* delay D on the 20 mA crossing
meas tran fast_fall when v(xdut.xtcomp.tfast)=$&level fall=1 td=248n
meas tran slow_fall when v(xdut.tcmp)=$&level fall=1 td=$&fast_fall
let delay = (slow_fall - fast_fall)*1e12
echo "d_fall_20m_ps = $&delay"
.endc

.end
