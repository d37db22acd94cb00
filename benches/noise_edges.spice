* bazxing noise_edges: edges of echoes with seeded input noise
* --------------------------------------------------------------------------
* noise_edges.spice
* Early and late edges of echoes with seeded input noise
* --------------------------------------------------------------------------

.include channel.spice
.param vdd=1.2

* Echo peak at 6 ns; iac carries only the small-signal analyses
.param amp=20m
.param sigma=1.0617n
bapd     0      in     i = amp*exp(-0.5*((time-6n)/sigma)^2)
iac      0      in     dc 0 ac 1

* White input noise, held for 200 ps, flat to well past the chain bandwidth.
* Its level is set below so that the rms at the comparator input equals .noise.
* Each run switches on one of ten sources, whose draws differ, because a deck
* may not reseed its own random numbers.
.param noise1=0
inoise1   0      in     dc 0 trrandom(2 200p 0 {noise1} 0)
.param noise2=0
inoise2   0      in     dc 0 trrandom(2 200p 0 {noise2} 0)
.param noise3=0
inoise3   0      in     dc 0 trrandom(2 200p 0 {noise3} 0)
.param noise4=0
inoise4   0      in     dc 0 trrandom(2 200p 0 {noise4} 0)
.param noise5=0
inoise5   0      in     dc 0 trrandom(2 200p 0 {noise5} 0)
.param noise6=0
inoise6   0      in     dc 0 trrandom(2 200p 0 {noise6} 0)
.param noise7=0
inoise7   0      in     dc 0 trrandom(2 200p 0 {noise7} 0)
.param noise8=0
inoise8   0      in     dc 0 trrandom(2 200p 0 {noise8} 0)
.param noise9=0
inoise9   0      in     dc 0 trrandom(2 200p 0 {noise9} 0)
.param noise10=0
inoise10  0      in     dc 0 trrandom(2 200p 0 {noise10} 0)

vdd      vdd    0      {vdd}
xsource  ibias  vdd    bias_source
xnetwork in     vbl    apd_network
xdut     in     vbl    ibias  rearm  tout   armed  vdd    0      bazxing
xload    tout   armed  output_load
vrearm   rearm_s 0     pwl(0 {vdd} 3n {vdd} 3.05n 0)
rrearm   rearm_s rearm 50

.control
set num_threads=1

* --------------------------------------------------------------------------
* Noise level
* --------------------------------------------------------------------------
* The rms of a white current i_n through the chain is i_n times the root of
* the integral of Zt squared. On a sweep of 50 points a decade, df is
* f ln(10) / 50.
ac dec 50 1meg 10g
let zt_peak = vecmax(mag(v(xdut.pa_p) - v(xdut.pa_n)))
let zt_square = mean(mag(v(xdut.pa_p) - v(xdut.pa_n))^2 * real(frequency)) * length(frequency) * 2.302585 / 50
noise v(xdut.pa_p, xdut.pa_n) iac dec 50 1meg 10g
setplot noise2
let out_rms = onoise_total
setplot const
let density = noise2.out_rms / sqrt(ac1.zt_square)
let level = density / sqrt(2 * 200p)
let double = 2 * 5.5 * noise2.out_rms / ac1.zt_peak
echo "noise_density $&density"
echo "noise_out_rms $&noise2.out_rms"
echo "noise_double_threshold $&double"

* --------------------------------------------------------------------------
* Echoes
* --------------------------------------------------------------------------
* Twice the threshold is taken as 11 times the corner's own input noise, twice
* the middle of the arming window. Each echo first runs without noise for its
* reference edge.
save v(tout) v(xdut.pa_p) v(xdut.pa_n)
let sizes = vector(2)
let sizes[0] = 20m
let sizes[1] = double
foreach size 0 1
  setplot const
  let amp = sizes[$size]
  alterparam amp = $&amp
  foreach source 1 2 3 4 5 6 7 8 9 10
    alterparam noise$source = 0
  end
  reset
  tran 20p 15n
  wrdata noise_edges_{$size}_ref.txt v(tout) v(xdut.pa_p) v(xdut.pa_n)
  foreach seed 1 2 3 4 5 6 7 8 9 10
    setplot const
    foreach source 1 2 3 4 5 6 7 8 9 10
      if $source = $seed
        alterparam noise$source = $&level
      else
        alterparam noise$source = 0
      end
    end
    reset
    tran 20p 15n
    wrdata noise_edges_{$size}_{$seed}.txt v(tout) v(xdut.pa_p) v(xdut.pa_n)
  end
end
.endc

.end
