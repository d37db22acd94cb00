* bazxing model: Verilog-A channel model at the walk levels and 50 mA
* --------------------------------------------------------------------------
* model_walk.spice
* Model tout delay against echo size
* --------------------------------------------------------------------------

.include params.model
.param vdd=@VDD@
.options method=gear reltol=1e-4

* Gaussian echo of @FWHM@ FWHM, peak at 6 ns
.param amp=2u
.param sigma={@FWHM@/2.3548}
bapd 0 in i = amp*exp(-0.5*((time-6n)/sigma)^2)

vdd      vdd    0      {vdd}
nchannel in     tout   vdd    0      channel

.control
pre_osdi bazxing.osdi
set num_threads=1
foreach level @LEVELS@
  alterparam amp = $level
  reset
  tran 5p 14n
  wrdata model_{$level}.txt v(tout)
end
.endc

.end
