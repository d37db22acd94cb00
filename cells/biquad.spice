* --------------------------------------------------------------------------
* biquad.spice
* Fully differential gm-C low-pass
* --------------------------------------------------------------------------

.subckt biquad inp inn outp outn cmfb1_out cmfb1_in cmfb2_out cmfb2_in vbn vbp vdd vss

* --------------------------------------------------------------------------
* common-mode reference
* --------------------------------------------------------------------------
* The level is set between a diode at the vbn density and vdd, so it rises
* with the NMOS threshold and keeps tail headroom at ss_cold (0.70 V at tt).

* 25 uA from vbp
xrefp   cm_bias    vbp        vdd        vdd  sg13_lv_pmos w=5u    l=0.5u
* 21.6 kohm and 6.0 kohm, divider weight 0.22 on vdd
xreft   vdd        cm_bias    vss        rppd w=0.5u  l=42u
xrefb   cm_bias    ref_diode  vss        rppd w=0.5u  l=11.5u
* about 50 uA, 10 uA/um as the vbn diode
xrefd   ref_diode  ref_diode  vss        vss  sg13_lv_nmos w=5u    l=0.5u
* 1 pF decoupling
xrefc   cm_bias    vss        cap_cmim   w=26u   l=26u

* CMFB reference filtered apart from the input bias, so a large echo pulling
* the input resistors cannot move the output common mode (3 MHz, 25 kohm, 2 pF).
xreff   cm_bias    cm_ref     vss        rppd w=0.5u  l=48.7u
xreffc  cm_ref     vss        cap_cmim   w=36.5u l=36.5u

* --------------------------------------------------------------------------
* input coupling
* --------------------------------------------------------------------------
* 20 MHz coupling corner, 6 pF and 1.27 kohm
* Resistor noise below the corner goes as kT/C, so the capacitors are large.
* The corner counts the 0.3 pF of gm1 gate, and the gates see 0.94 of the input.
* A 20 mA echo charges these capacitors, and a slower recovery armed the
* channel again 80 ns later at ss_cold.
xccp    inp        gate_p     cap_cmim   w=63.2u l=63.2u
xccn    inn        gate_n     cap_cmim   w=63.2u l=63.2u
xrgp    gate_p     cm_bias    vss        rppd w=1.5u  l=7.2u
xrgn    gate_n     cm_bias    vss        rppd w=1.5u  l=7.2u

* --------------------------------------------------------------------------
* gm1, input transconductor and limiter
* --------------------------------------------------------------------------
* Each side has its own tail, so the output current limits at +-450 uA for
* either sign. Light degeneration puts the limit at about 80 mV per side,
* which keeps the integrator swing inside its headroom at ss_cold. Every
* pair uses L 0.3, whose threshold is about 80 mV below that of L 0.13, to
* leave the tails saturated at ss_cold.

* gm/ID 18 at L 0.3, 450 uA, 7.8 mS
xm1p    mid_n      gate_p     s1p        vss  sg13_lv_nmos w=180u  l=0.3u ng=36
xm1n    mid_p      gate_n     s1n        vss  sg13_lv_nmos w=180u  l=0.3u ng=36
* 82 ohm, gm1 5.9 mS per side for a gain of 2
xrs1    s1p        s1n        vss        rppd w=4u    l=1.0u
* 450 uA per side
xt1p    s1p        vbn        vss        vss  sg13_lv_nmos w=45u   l=0.5u ng=9
xt1n    s1n        vbn        vss        vss  sg13_lv_nmos w=45u   l=0.5u ng=9

* --------------------------------------------------------------------------
* first integrator
* --------------------------------------------------------------------------
* gm2 feeds the output back. Its 540 uA tail keeps gm2 from compressing at
* full limiting, so a limited echo keeps its early crossing, which offsets
* part of the late crossing of a clipped TIA output.

* L 0.3, 540 uA, gm2 set by the degeneration
xm2p    mid_p      outp       s2p        vss  sg13_lv_nmos w=198u  l=0.3u ng=44
xm2n    mid_n      outn       s2n        vss  sg13_lv_nmos w=198u  l=0.3u ng=44
* 870 ohm, gm2 1.75 mS per side
xrs2    s2p        s2n        vss        rppd w=2u    l=6.45u
* 540 uA per side, 4.5 um fingers
xt2p    s2p        vbn        vss        vss  sg13_lv_nmos w=54u   l=0.5u ng=12
xt2n    s2n        vbn        vss        vss  sg13_lv_nmos w=54u   l=0.5u ng=12

* 1.1 pF, with the devices and 0.25 pF of drawn wiring about 2 pF per side.
* The wiring on the source nodes and the drawn junctions lower Q, so this
* capacitor gives up about twice its wiring and xc2 about half of its own.
* That keeps the response of the design before layout.
xc1p    mid_p      vss        cap_cmim   w=27.0u l=27.0u
xc1n    mid_n      vss        cap_cmim   w=27.0u l=27.0u

* 760 uA fixed from vbp
xl1p    mid_p      vbp        vdd        vdd  sg13_lv_pmos w=152u  l=0.5u ng=38
xl1n    mid_n      vbp        vdd        vdd  sg13_lv_pmos w=152u  l=0.5u ng=38
* CMFB share, four times the CMFB diode current
xf1p    mid_p      cmfb1_in   vdd        vdd  sg13_lv_pmos w=60u   l=0.5u ng=12
xf1n    mid_n      cmfb1_in   vdd        vdd  sg13_lv_pmos w=60u   l=0.5u ng=12

* 25 kohm each, light load on the lossless node
xcm1p   mid_p      mid_cm     vss        rppd w=0.5u  l=48.7u
xcm1n   mid_n      mid_cm     vss        rppd w=0.5u  l=48.7u

* --------------------------------------------------------------------------
* second integrator
* --------------------------------------------------------------------------
* gm3 is 1.7 times gm2 and the first integrator node carries 1.4 times the
* capacitance of the output, so the first integrator swings no more than
* the output with the damping here.

* gm/ID 19 at L 0.3, 810 uA
xm3p    outn       mid_p      s3p        vss  sg13_lv_nmos w=360u  l=0.3u ng=72
xm3n    outp       mid_n      s3n        vss  sg13_lv_nmos w=360u  l=0.3u ng=72
* 520 ohm, gm3 3.0 mS per side
xrs3    s3p        s3n        vss        rppd w=2u    l=3.74u
* 810 uA per side, 4.5 um fingers
xt3p    s3p        vbn        vss        vss  sg13_lv_nmos w=81u   l=0.5u ng=18
xt3n    s3n        vbn        vss        vss  sg13_lv_nmos w=81u   l=0.5u ng=18

* 0.74 pF, with the devices, 0.21 pF of drawn wiring and the 40 fF load about
* 1.4 pF per side
xc2p    outp       vss        cap_cmim   w=22.1u l=22.1u
xc2n    outn       vss        cap_cmim   w=22.1u l=22.1u

* 550 uA fixed from vbp
xl2p    outp       vbp        vdd        vdd  sg13_lv_pmos w=110u  l=0.5u ng=22
xl2n    outn       vbp        vdd        vdd  sg13_lv_pmos w=110u  l=0.5u ng=22
* CMFB share, four times the CMFB diode current
xf2p    outp       cmfb2_in   vdd        vdd  sg13_lv_pmos w=60u   l=0.5u ng=12
xf2n    outn       cmfb2_in   vdd        vdd  sg13_lv_pmos w=60u   l=0.5u ng=12

* Q of 0.7, 880 ohm across the output with the sense tap at its middle
xdamp_p outp       out_cm     vss        rppd w=2u    l=3.14u
xdamp_n outn       out_cm     vss        rppd w=2u    l=3.14u

* --------------------------------------------------------------------------
* common-mode feedback
* --------------------------------------------------------------------------
* Each amplifier drives its own diode, which the loads mirror. The sense-side
* diode is three times wider to keep its pair device saturated at ss_cold.

* first integrator loop, 50 uA per side at balance
xa1     sense1     mid_cm     tail_cm1   vss  sg13_lv_nmos w=20u   l=0.3u ng=4
xb1     cmfb1_out  cm_ref     tail_cm1   vss  sg13_lv_nmos w=20u   l=0.3u ng=4
xda1    sense1     sense1     vdd        vdd  sg13_lv_pmos w=30u   l=0.5u ng=6
xdb1    cmfb1_out  cmfb1_out  vdd        vdd  sg13_lv_pmos w=15u   l=0.5u ng=3
* 100 uA tail
xtc1    tail_cm1   vbn        vss        vss  sg13_lv_nmos w=10u   l=0.5u ng=2

* output loop, 50 uA per side at balance
xa2     sense2     out_cm     tail_cm2   vss  sg13_lv_nmos w=20u   l=0.3u ng=4
xb2     cmfb2_out  cm_ref     tail_cm2   vss  sg13_lv_nmos w=20u   l=0.3u ng=4
xda2    sense2     sense2     vdd        vdd  sg13_lv_pmos w=30u   l=0.5u ng=6
xdb2    cmfb2_out  cmfb2_out  vdd        vdd  sg13_lv_pmos w=15u   l=0.5u ng=3
* 100 uA tail
xtc2    tail_cm2   vbn        vss        vss  sg13_lv_nmos w=10u   l=0.5u ng=2

.ends biquad
