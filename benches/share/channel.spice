* bazxing share: crossing of each chain node in the whole channel
* --------------------------------------------------------------------------
* channel.spice
* Chain node crossings against echo size
* --------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/bazxing.spice
.include @ROOT@/benches/channel_bench.spice

.param amp=2u
.param sigma=1.0617n
bapd 0 in i = amp*exp(-0.5*((time-6n)/sigma)^2)

vdd      vdd    0      {vdd}
xsource  ibias  vdd    bias_source
xnetwork in     vbl    apd_network
xdut     in     vbl    ibias  rearm  tout   armed  vdd    0      bazxing
xload    tout   armed  output_load

vrearm   rearm_s 0     pwl(0 {vdd} 3n {vdd} 3.05n 0)
rrearm   rearm_s rearm 50

.control
set num_threads=1
save @VECTORS@
foreach level @LEVELS@
  alterparam amp = $level
  reset
  tran 10p 14n
  wrdata channel_{$level}.txt @VECTORS@
end
.endc

.end
