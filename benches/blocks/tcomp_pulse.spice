tcomp_pulse: post-amplifier and timing comparator, crossing delay against amplitude
* --------------------------------------------------------------------------
* tcomp_pulse.spice
* Timing comparator crossing delay against echo amplitude
* --------------------------------------------------------------------------

.include ../kit_tt.spice
.include ../../cells/postamp.spice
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
* Damped sine from the biquad outputs
* --------------------------------------------------------------------------
* The control section sets the differential amplitude (amplitude) per run.
* The first input zero crossing is at 5 ns plus half a period of 225 MHz.
.param amplitude = 2m
vcm   cm   0    0.70
vsp   sp   cm   sin(0 { amplitude/2} 225meg 5n 1.6e8)
vsn   sn   cm   sin(0 {-amplitude/2} 225meg 5n 1.6e8)
rsp   sp   inp  100
rsn   sn   inn  100

* --------------------------------------------------------------------------
* Device under test
* --------------------------------------------------------------------------
xpost inp  inn  outp outn vbn vbn vdd 0 postamp
xtcmp outp outn tcmp vbn vbp vdd 0 tcomp

* arming comparator coupling and wire, estimate
xlp   outp 0    cparasitic c=0.4p
xln   outn 0    cparasitic c=0.4p

* arming logic input, estimate
xlt   tcmp 0    cparasitic c=15f

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(xtcmp.tfast) v(tcmp)
set tcomp_late = -1e9
set tcomp_early = 1e9
set delay_long = -1e9
set delay_short = 1e9
set large_late = -1e9
set large_early = 1e9

* The first lobe at the comparator input is about 3.4 times the amplitude set
* here, so 1 mV gives 3.4 mV there, and 200 mV gives the largest output.
foreach microvolt 400 1000 2000 5000 20000 50000 200000
  alterparam amplitude = {$microvolt}u
  reset
  tran 5p 14n 0 5p

  let level = 0.5*v(vdd)[0]
  let edge = -1
  let post = -1
  let late = -1
  let difference = v(outp) - v(outn)
  meas tran peak max difference from=5n to=7.2n
  meas tran post when v(outp)=v(outn) fall=1 td=6.2n
  meas tran edge when v(xtcmp.tfast)=$&level fall=1 td=6.2n
  meas tran late when v(tcmp)=$&level fall=1 td=7.5n

  let input = peak*1e3
  echo "input_peak_mv_$microvolt = $&input"
  if edge > 0
    let delay_tcomp = (edge - post)*1e12
    let delay = (late - edge)*1e12
    echo "delay_from_tcomp_input_ps_$microvolt = $&delay_tcomp"
    echo "d_fall_ps_$microvolt = $&delay"
    if delay_tcomp > $tcomp_late
      set tcomp_late = "$&delay_tcomp"
    end
    if delay_tcomp < $tcomp_early
      set tcomp_early = "$&delay_tcomp"
    end
    if $microvolt >= 5000
      if delay_tcomp > $large_late
        set large_late = "$&delay_tcomp"
      end
      if delay_tcomp < $large_early
        set large_early = "$&delay_tcomp"
      end
    end
    if delay > $delay_long
      set delay_long = "$&delay"
    end
    if delay < $delay_short
      set delay_short = "$&delay"
    end
  else
    echo "delay_from_tcomp_input_ps_$microvolt = failed"
    set tcomp_late = 1e9
  end
  destroy all
end

let spread_tcomp = $tcomp_late - $tcomp_early
let spread_delay = $delay_long - $delay_short
let spread_large = $large_late - $large_early
echo "delay_spread_from_tcomp_input_ps = $&spread_tcomp"
echo "delay_spread_above_5mv_ps = $&spread_large"
echo "d_spread_ps = $&spread_delay"
.endc

.end
