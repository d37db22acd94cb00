* bazxing share: post-amplifier and timing comparator driven by a channel echo
* --------------------------------------------------------------------------
* block.spice
* Post-amplifier and comparators on a recorded biquad output
* --------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/channel_bench.spice

vdd      vdd    0      {vdd}
xsource  ibias  vdd    bias_source

* The biquad output recorded in the channel, loaded by the post-amplifier
* there, so it is driven here without a source resistance.
.include @SHAPE@

xbias    ibias  vbn    vbp    vbg    vdd    0      bias
xpostamp bq_p   bq_n   pa_p   pa_n   vbn    vbg    vdd    0      postamp
xtcomp   pa_p   pa_n   tcmp   vbn    vbp    vdd    0      tcomp
xacomp   pa_p   pa_n   tcmp   rearm  tout   armed  vbn    vbp    vbg    vdd    0      acomp
xload    tout   armed  output_load

vrearm   rearm_s 0     pwl(0 {vdd} 3n {vdd} 3.05n 0)
rrearm   rearm_s rearm 50

.control
set num_threads=1
save @VECTORS@
tran 10p 14n
wrdata @OUTPUT@ @VECTORS@
.endc

.end
