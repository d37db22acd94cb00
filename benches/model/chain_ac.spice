* bazxing model: small signal of every stage of the channel
* --------------------------------------------------------------------------
* chain_ac.spice
* Stage-by-stage transfer of the whole channel
* --------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/bazxing.spice
.include @ROOT@/benches/channel_bench.spice

iapd     0      in     dc 0 ac 1
vdd      vdd    0      {vdd}
xsource  ibias  vdd    bias_source
xnetwork in     vbl    apd_network
xdut     in     vbl    ibias  rearm  tout   armed  vdd    0      bazxing
xload    tout   armed  output_load
vrearm   rearm  0      0

.control
set num_threads=1
op
ac dec 40 1meg 10g

* differential nodes, each named after its stage
let d_tia = v(xdut.tia_out) - v(xdut.tia_ref)
let d_gt  = v(xdut.xbiquad.gate_p) - v(xdut.xbiquad.gate_n)
let d_bq  = v(xdut.bq_p) - v(xdut.bq_n)
let d_g   = v(xdut.xpostamp.gp) - v(xdut.xpostamp.gn)
let d_x1  = v(xdut.xpostamp.x1p) - v(xdut.xpostamp.x1n)
let d_pa  = v(xdut.pa_p) - v(xdut.pa_n)
let d_a1  = v(xdut.xtcomp.a1p) - v(xdut.xtcomp.a1n)
let d_y1  = v(xdut.xtcomp.y1p) - v(xdut.xtcomp.y1n)
let d_a2  = v(xdut.xtcomp.a2p) - v(xdut.xtcomp.a2n)
let d_y2  = v(xdut.xtcomp.y2p) - v(xdut.xtcomp.y2n)
let d_a3  = v(xdut.xtcomp.a3p) - v(xdut.xtcomp.a3n)
let d_y3  = v(xdut.xtcomp.y3p) - v(xdut.xtcomp.y3n)
let d_a4  = v(xdut.xtcomp.a4p) - v(xdut.xtcomp.a4n)
let d_y4  = v(xdut.xtcomp.y4p) - v(xdut.xtcomp.y4n)
wrdata chain_ac.txt v(in) d_tia d_gt d_bq d_g d_x1 d_pa d_a1 d_y1 d_a2 d_y2 d_a3 d_y3 d_a4 d_y4 v(xdut.xtcomp.bo)
.endc

.end
