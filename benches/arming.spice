* bazxing arming: threshold by bisection of the echo size, and input noise
* --------------------------------------------------------------------------
* arming.spice
* Arming threshold by bisection, and input noise
* --------------------------------------------------------------------------

.include channel.spice
.param vdd=1.2

* Echo peak at 6 ns; iac carries only the small-signal analyses
.param amp=1u
.param sigma=1.0617n
bapd     0      in     i = amp*exp(-0.5*((time-6n)/sigma)^2)
iac      0      in     dc 0 ac 1

vdd      vdd    0      {vdd}
xsource  ibias  vdd    bias_source
xnetwork in     vbl    apd_network
xdut     in     vbl    ibias  rearm  tout   armed  vdd    0      bazxing
xload    tout   armed  output_load
vrearm   rearm_s 0     pwl(0 {vdd} 3n {vdd} 3.05n 0)
rrearm   rearm_s rearm 50

.control
set num_threads=1

* Transimpedance and noise at the comparator input
ac dec 100 1meg 10g
wrdata arming_zt.txt mag(v(xdut.pa_p) - v(xdut.pa_n))
noise v(xdut.pa_p, xdut.pa_n) iac dec 100 1meg 10g
setplot noise1
wrdata arming_noise.txt onoise_spectrum

* Reference edge
* A 2 uA echo gives the corner's own crossing plus D, against which every
* later edge is judged. Its edge must exist, or the bench fails.
save v(tout) v(vdd)
setplot const
let reference = 0
let supply = 0
alterparam amp = 2u
reset
tran 20p 14n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran reference when v(tout)=$&half rise=1
let const.reference = reference
let const.supply = supply
setplot const
let opens = reference - 1n
let closes = reference + 1n
echo "arming_reference $&reference"

* Bisection on a correctly timed tout edge, six runs to 1.6 % over 200 nA to 1.6 uA
* The bounds live in the const plot, so that every new run still sees them.
* A step of 3 % hid a seed spread of that size, so the bracket is narrow. Six
* runs, not seven, keep the ten seeds at four corners inside the CI budget.
let low = 200n
let high = 1.6u
let middle = 0
let step = 0
while const.step < 6
  let const.middle = sqrt(const.low * const.high)
  setplot const
  alterparam amp = $&middle
  reset
  tran 20p $&const.closes
  meas tran early max v(tout) from=4n to=$&const.opens
  meas tran timed max v(tout) from=$&const.opens to=$&const.closes
  if timed > const.supply / 2
    let const.high = const.middle
  else
    let const.low = const.middle
  end
  echo "arming_run $&const.middle $&early $&timed $&const.supply"
  let const.step = const.step + 1
end
echo "arming_bracket $&const.low $&const.high"
.endc

.end
