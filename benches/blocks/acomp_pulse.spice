acomp pulse response, threshold and tout edge
* --------------------------------------------------------------------------
* acomp_pulse.spice
* Arming threshold and tout edge of acomp
* --------------------------------------------------------------------------

.include ../kit_tt.spice
.include ../../cells/acomp.spice

.param vdd = 1.2
.param amp = 50m
.options method=gear reltol=1e-4

* --------------------------------------------------------------------------
* Supply and bias
* --------------------------------------------------------------------------
* The bias diodes have their own supply, so i(vsup) is the block alone.
vsup   vdd    0      {vdd}
vbias  vddb   0      {vdd}
ibn    vddb   vbn    100u
xbn    vbn    vbn    0    0    sg13_lv_nmos  w=10u  l=0.5u  ng=2
ibp    vbp    0      100u
xbp    vbp    vbp    vddb vddb sg13_lv_pmos  w=20u  l=0.5u  ng=4

* --------------------------------------------------------------------------
* Stimulus
* --------------------------------------------------------------------------
* damped sine from the post-amplifier followers, amp differential
vechp  echop  0      SIN(0.45 {amp/2}  225MEG 5n 1.6e8)
vechn  echon  0      SIN(0.45 {-amp/2} 225MEG 5n 1.6e8)
rechp  echop  inp    100
rechn  echon  inn    100

* timing comparator output, high from the echo start to its first crossing
vtcmp  tcmpsrc 0     PULSE(0 {vdd} 4.975n 50p 50p 2.1722n 1)
rtcmp  tcmpsrc tcmp  100

* rearm clears both latches for the first 3 ns
vrearm rearmsrc 0    PULSE({vdd} 0 2.975n 50p 50p 1 2)
rrearm rearmsrc rearm 50

* --------------------------------------------------------------------------
* Device under test
* --------------------------------------------------------------------------
xdut   inp inn tcmp rearm tout armed vbn vbp vbn vdd 0 acomp
ctout  tout   0      2p
carmed armed  0      50f

.control
set num_threads=1
save v(tout) v(armed) v(tcmp) v(vdd) i(vsup)

* large echo, tout edge
alterparam amp = 50m
reset
tran 5p 12n
let level = mean(v(vdd))
let half  = level / 2
let low10 = level / 10
let high90 = level * 0.9
meas tran idd        avg i(vsup) from=1n to=2.9n
meas tran t_tcmp     when v(tcmp)=$&half fall=1
meas tran t_tout     when v(tout)=$&half rise=1
meas tran t_tout10   when v(tout)=$&low10 rise=1
meas tran t_tout90   when v(tout)=$&high90 rise=1
let idd_ma        = -idd * 1000
let tout_delay_ps = (t_tout - t_tcmp) * 1e12
let tout_rise_ps  = (t_tout90 - t_tout10) * 1e12
print idd_ma tout_delay_ps tout_rise_ps

* threshold bisection, eight runs
* The search bounds live in the const plot, so every new run still sees them.
setplot const
let low  = 0
let high = 16m
let run  = 0
let mid  = 0
while const.run < 8
  let const.mid = (const.low + const.high) / 2
  setplot const
  alterparam amp = $&mid
  reset
  tran 5p 9n
  meas tran armed_max max v(armed)
  if armed_max > mean(v(vdd)) / 2
    let const.high = const.mid
  else
    let const.low = const.mid
  end
  let const.run = const.run + 1
end
* The first lobe of the damped sine peaks at 0.843 of amp.
let thr_amp_mv  = (const.low + const.high) / 2 * 1000
let thr_lobe_mv = 0.843 * thr_amp_mv
print thr_amp_mv thr_lobe_mv
.endc

.end
