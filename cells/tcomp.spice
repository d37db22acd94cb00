* --------------------------------------------------------------------------
* tcomp.spice
* Timing comparator with four limiting stages and delay D
* --------------------------------------------------------------------------

.subckt tcomp inp inn tcmp vbn vbp vdd vss

* vbp is not used in this cell.

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------

* local bias filter
* The output buffer kicks the tail gates on every edge, so the mirrors are fed
* through an RC that keeps that kick off the shared vbn line.
xrf   vbn  vbf  vss rppd     w=0.5u  l=20u            $ 10.5 kohm with 1 pF, 15 MHz
xcf   vbf  vss  cap_cmim     w=26u   l=26u            $ 1 pF

* input common-mode reference
xmr   vcm  vbf  vss  vss sg13_lv_nmos w=5u  l=0.5u ng=1     $ 50 uA
xrr   vdd  vcm  vss rppd     w=1u    l=8.3u           $ 2.2 kohm, vcm 0.13 V below vdd
xcr   vcm  vss  cap_cmim     w=20u   l=20u            $ 0.6 pF decoupling

* --------------------------------------------------------------------------
* Limiting stages
* --------------------------------------------------------------------------

* input coupling
xc1p  a1p  inp  cap_cmim     w=26u   l=26u            $ 1 pF, 96 % of the signal onto 47 fF
xc1n  a1n  inn  cap_cmim     w=26u   l=26u
xr1p  a1p  vcm  vss rppd     w=0.5u  l=18u            $ 9.4 kohm, 16 MHz coupling corner
xr1n  a1n  vcm  vss rppd     w=0.5u  l=18u

* stage 1
xm1a  y1n  a1p  t1   vss sg13_lv_nmos w=20u l=0.13u ng=4    $ gm/ID 12 at L 0.13, 3 mS
xm1b  y1p  a1n  t1   vss sg13_lv_nmos w=20u l=0.13u ng=4
xm1t  t1   vbf  vss  vss sg13_lv_nmos w=50u l=0.5u  ng=10   $ 500 uA
xl1a  vdd  y1n  vss rppd     w=2u    l=15.3u          $ 2 kohm, output CM is free behind xc2
xl1b  vdd  y1p  vss rppd     w=2u    l=15.3u

* stage 2 coupling
xc2p  a2p  y1p  cap_cmim     w=18.3u l=18.3u          $ 0.5 pF against 45 fF of stage 2
xc2n  a2n  y1n  cap_cmim     w=18.3u l=18.3u
xr2p  a2p  vcm  vss rppd     w=0.5u  l=34.9u          $ 18 kohm, 16 MHz coupling corner
xr2n  a2n  vcm  vss rppd     w=0.5u  l=34.9u

* stage 2
xm2a  y2n  a2p  t2   vss sg13_lv_nmos w=20u l=0.13u ng=4    $ gm/ID 10.6 at L 0.13, 4 mS
xm2b  y2p  a2n  t2   vss sg13_lv_nmos w=20u l=0.13u ng=4
xm2t  t2   vbf  vss  vss sg13_lv_nmos w=75u l=0.5u  ng=15   $ 750 uA
xl2a  vdd  y2n  vss rppd     w=2u    l=6.4u           $ 0.85 kohm, 0.32 V drop sets stage 3 room
xl2b  vdd  y2p  vss rppd     w=2u    l=6.4u

* stage 3 coupling
* Stage 2 offset reached the input divided by the stage 1 gain alone, so
* stages 3 and 4 are coupled too. Their gates return to the mid-point of the
* outputs ahead, which keeps the old common mode and needs no new reference.
* These two corners sit at 4 MHz, because a 20 mA echo holds the limited
* stages for about 6 ns and at 16 MHz the droop made it cross 400 ps early at
* ff_cold. What they still hold 100 ns after an echo is divided by the gain
* of the stages ahead.
xc3p  a3p  y2p  cap_cmim     w=22u   l=22u            $ 0.72 pF against 60 fF of stage 3
xc3n  a3n  y2n  cap_cmim     w=22u   l=22u
xm3p  y2p  m2   vss rppd     w=0.5u  l=38u            $ 20 kohm, 4 % of the load
xm3n  y2n  m2   vss rppd     w=0.5u  l=38u
xr3p  a3p  m2   vss rppd     w=0.5u  l=105u           $ 55 kohm, 4 MHz coupling corner
xr3n  a3n  m2   vss rppd     w=0.5u  l=105u

* stage 3
xm3a  y3n  a3p  t3   vss sg13_lv_nmos w=36u l=0.2u  ng=6    $ gm/ID 12 at L 0.2, low VGS for tail room
xm3b  y3p  a3n  t3   vss sg13_lv_nmos w=36u l=0.2u  ng=6
xm3t  t3   vbf  vss  vss sg13_lv_nmos w=75u l=0.5u  ng=15   $ 750 uA
xl3a  vdd  y3n  vss rppd     w=2u    l=6.4u           $ 0.85 kohm, pole 1.9 GHz
xl3b  vdd  y3p  vss rppd     w=2u    l=6.4u

* stage 4 coupling
xc4p  a4p  y3p  cap_cmim     w=22u   l=22u            $ 0.72 pF against 50 fF of stage 4
xc4n  a4n  y3n  cap_cmim     w=22u   l=22u
xm4p  y3p  m3   vss rppd     w=0.5u  l=38u            $ 20 kohm, 4 % of the load
xm4n  y3n  m3   vss rppd     w=0.5u  l=38u
xr4p  a4p  m3   vss rppd     w=0.5u  l=105u           $ 55 kohm, 4 MHz coupling corner
xr4n  a4n  m3   vss rppd     w=0.5u  l=105u

* stage 4
xm4a  y4n  a4p  t4   vss sg13_lv_nmos w=30u l=0.2u  ng=6    $ gm/ID 11.6 at L 0.2
xm4b  y4p  a4n  t4   vss sg13_lv_nmos w=30u l=0.2u  ng=6
xm4t  t4   vbf  vss  vss sg13_lv_nmos w=75u l=0.5u  ng=15   $ 750 uA
xl4a  vdd  y4n  vss rppd     w=2u    l=6.4u           $ 0.85 kohm, pole 1.5 GHz with the buffer
xl4b  vdd  y4p  vss rppd     w=2u    l=6.4u

* differential to CMOS
xm5a  bd   y4p  t5   vss sg13_lv_nmos w=24u l=0.2u  ng=4    $ 8 uA/um, tail room at ss_cold
xm5b  bo   y4n  t5   vss sg13_lv_nmos w=24u l=0.2u  ng=4
xm5t  t5   vbf  vss  vss sg13_lv_nmos w=40u l=0.5u  ng=8    $ 400 uA, slews bo at 8 V/ns
xm5c  bd   bd   vdd  vdd sg13_lv_pmos w=20u l=0.13u ng=4    $ short L for a small bo capacitance
xm5d  bo   bd   vdd  vdd sg13_lv_pmos w=20u l=0.13u ng=4

* output inverters
xm6n  bi   bo   vss  vss sg13_lv_nmos w=1u  l=0.13u ng=1    $ threshold near the resting bo level
xm6p  bi   bo   vdd  vdd sg13_lv_pmos w=3u  l=0.13u ng=1
xm7n  tfast bi  vss  vss sg13_lv_nmos w=2u  l=0.13u ng=1    $ drives the delay logic
xm7p  tfast bi  vdd  vdd sg13_lv_pmos w=4u  l=0.13u ng=1

* --------------------------------------------------------------------------
* Delay D
* --------------------------------------------------------------------------
* Each edge of tfast starts its own ramp, A for rising and B for falling. A
* ramp is a matched current discharging a cap_cmim from vdd, and it trips
* where the same current drops across xdr below vdd, so D is xdr times xca.
* A started ramp runs to its trip even if tfast turns back first, then resets
* on the opposite phase, so a lobe shorter than D is delayed and not lost.

* trip reference
xdr   vdd  vref vss rppd     w=0.5u  l=19.5u          $ 10.3 kohm, trip 0.35 V below vdd
xdi   vref vbf  vss  vss sg13_lv_nmos w=8u  l=2u  ng=2     $ 34 uA, long L to match the ramp sinks
xdc   vref vdd  cap_cmim     w=18.3u l=18.3u          $ 0.5 pF, 21 MHz on the xdr noise

* tfast complement
xdbn  tfastb tfast vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ light load on tfast
xdbp  tfastb tfast vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* ramp A
xca   ra   vdd  cap_cmim     w=11u   l=11u            $ 182 fF and 22 fF of devices, 2.1 ns with xdr
xai   sa   vbf  vss  vss sg13_lv_nmos w=8u  l=2u  ng=2     $ same as xdi
xas   ra   tfast sa  vss sg13_lv_nmos w=2u  l=0.13u ng=1   $ tfast starts the ramp without gate delay
xar   ra   runa sa   vss sg13_lv_nmos w=2u  l=0.13u ng=1   $ keeps it running after tfast falls
xad   vdd  donea sa  vss sg13_lv_nmos w=2u  l=0.13u ng=1   $ steers the sink away, sa never collapses
xap   qa   tfast vdd vdd sg13_lv_pmos w=3u  l=0.13u ng=1   $ reset while tfast is low and donea set
xaq   ra   runa qa   vdd sg13_lv_pmos w=3u  l=0.13u ng=1   $ 3 um pair resets 0.4 V in under 1 ns

* comparator A
* A resistor-load preamplifier and a mirror stage with a rail-to-rail
* output, because the ramp crosses at only 0.2 V/ns.
xka1  pa   ra   ka   vss sg13_lv_nmos w=6u  l=0.13u ng=1   $ 3 uA/um, low VGS for tail room
xka2  oa   vref ka   vss sg13_lv_nmos w=6u  l=0.13u ng=1
xka3  ka   vbf  vss  vss sg13_lv_nmos w=4u  l=0.5u  ng=1   $ 40 uA
xka4  vdd  pa   vss rppd     w=0.5u  l=19u            $ 10 kohm, gain near 3
xka5  vdd  oa   vss rppd     w=0.5u  l=19u
xka6  da   pa   ja   vss sg13_lv_nmos w=4u  l=0.13u ng=1   $ 5 uA/um, light load on pa and oa
xka7  ea   oa   ja   vss sg13_lv_nmos w=4u  l=0.13u ng=1
xka8  ja   vbf  vss  vss sg13_lv_nmos w=4u  l=0.5u  ng=1   $ 40 uA
xka9  da   da   vdd  vdd sg13_lv_pmos w=2u  l=0.13u ng=1   $ diode loads, mirrored 2 to 1 into hita
xka10 ea   ea   vdd  vdd sg13_lv_pmos w=2u  l=0.13u ng=1
xka11 hita da   vdd  vdd sg13_lv_pmos w=4u  l=0.13u ng=1
xka12 ma   ea   vdd  vdd sg13_lv_pmos w=2u  l=0.13u ng=1
xka13 ma   ma   vss  vss sg13_lv_nmos w=1u  l=0.13u ng=1   $ 1 to 2, matches the pull-up of xka11
xka14 hita ma   vss  vss sg13_lv_nmos w=2u  l=0.13u ng=1
xhbn  hitab hita vss vss sg13_lv_nmos w=1u  l=0.13u ng=1   $ minimum logic from here on
xhbp  hitab hita vdd vdd sg13_lv_pmos w=2u  l=0.13u ng=1

* run latch A
* donea is set by the trip and cleared by tfast high.
xna1  nra  donea na1 vss sg13_lv_nmos w=1u  l=0.13u ng=1   $ NAND of donea and tfastb
xna2  na1  tfastb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xna3  nra  donea vdd vdd sg13_lv_pmos w=1u  l=0.13u ng=1
xna4  nra  tfastb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnb1  donea hitab nb1 vss sg13_lv_nmos w=1u l=0.13u ng=1   $ NAND of hitab and nra
xnb2  nb1  nra  vss  vss sg13_lv_nmos w=1u  l=0.13u ng=1
xnb3  donea hitab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnb4  donea nra vdd  vdd sg13_lv_pmos w=1u  l=0.13u ng=1
xrun  runa donea vss vss sg13_lv_nmos w=1u  l=0.13u ng=1   $ drives two switch gates
xrup  runa donea vdd vdd sg13_lv_pmos w=2u  l=0.13u ng=1

* ramp B
xcb   rb   vdd  cap_cmim     w=11u   l=11u            $ same as xca
xbi   sb   vbf  vss  vss sg13_lv_nmos w=8u  l=2u  ng=2     $ ramp B is a copy of ramp A
xbs   rb   tfastb sb vss sg13_lv_nmos w=2u  l=0.13u ng=1
xbr   rb   runb sb   vss sg13_lv_nmos w=2u  l=0.13u ng=1
xbd   vdd  doneb sb  vss sg13_lv_nmos w=2u  l=0.13u ng=1
xbp   qb   tfastb vdd vdd sg13_lv_pmos w=3u  l=0.13u ng=1
xbq   rb   runb qb   vdd sg13_lv_pmos w=3u  l=0.13u ng=1

* comparator B
xkb1  pb   rb   kb   vss sg13_lv_nmos w=6u  l=0.13u ng=1   $ comparator B is a copy of comparator A
xkb2  ob   vref kb   vss sg13_lv_nmos w=6u  l=0.13u ng=1
xkb3  kb   vbf  vss  vss sg13_lv_nmos w=4u  l=0.5u  ng=1
xkb4  vdd  pb   vss rppd     w=0.5u  l=19u
xkb5  vdd  ob   vss rppd     w=0.5u  l=19u
xkb6  db   pb   jb   vss sg13_lv_nmos w=4u  l=0.13u ng=1
xkb7  eb   ob   jb   vss sg13_lv_nmos w=4u  l=0.13u ng=1
xkb8  jb   vbf  vss  vss sg13_lv_nmos w=4u  l=0.5u  ng=1
xkb9  db   db   vdd  vdd sg13_lv_pmos w=2u  l=0.13u ng=1
xkb10 eb   eb   vdd  vdd sg13_lv_pmos w=2u  l=0.13u ng=1
xkb11 hitb db   vdd  vdd sg13_lv_pmos w=4u  l=0.13u ng=1
xkb12 mb   eb   vdd  vdd sg13_lv_pmos w=2u  l=0.13u ng=1
xkb13 mb   mb   vss  vss sg13_lv_nmos w=1u  l=0.13u ng=1
xkb14 hitb mb   vss  vss sg13_lv_nmos w=2u  l=0.13u ng=1
xhdn  hitbb hitb vss vss sg13_lv_nmos w=1u  l=0.13u ng=1
xhdp  hitbb hitb vdd vdd sg13_lv_pmos w=2u  l=0.13u ng=1

* run latch B
xnc1  nrb  doneb nc1 vss sg13_lv_nmos w=1u  l=0.13u ng=1   $ run latch B is a copy of run latch A
xnc2  nc1  tfast vss vss sg13_lv_nmos w=1u  l=0.13u ng=1
xnc3  nrb  doneb vdd vdd sg13_lv_pmos w=1u  l=0.13u ng=1
xnc4  nrb  tfast vdd vdd sg13_lv_pmos w=1u  l=0.13u ng=1
xnd1  doneb hitbb nd1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnd2  nd1  nrb  vss  vss sg13_lv_nmos w=1u  l=0.13u ng=1
xnd3  doneb hitbb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnd4  doneb nrb vdd  vdd sg13_lv_pmos w=1u  l=0.13u ng=1
xrbn  runb doneb vss vss sg13_lv_nmos w=1u  l=0.13u ng=1
xrbp  runb doneb vdd vdd sg13_lv_pmos w=2u  l=0.13u ng=1

* output latch
* Trip A sets through two gates and trip B resets through one, which makes up
* for the tfastb inverter ahead of ramp B.
xqa1  dq   hitab qa1 vss sg13_lv_nmos w=1u  l=0.13u ng=1   $ minimum, loaded by one gate pair
xqa2  qa1  dqb  vss  vss sg13_lv_nmos w=1u  l=0.13u ng=1
xqa3  dq   hitab vdd vdd sg13_lv_pmos w=1u  l=0.13u ng=1
xqa4  dq   dqb  vdd  vdd sg13_lv_pmos w=1u  l=0.13u ng=1
xqb1  dqb  hitbb qb1 vss sg13_lv_nmos w=2u  l=0.13u ng=1   $ drives the output inverter
xqb2  qb1  dq   vss  vss sg13_lv_nmos w=2u  l=0.13u ng=1
xqb3  dqb  hitbb vdd vdd sg13_lv_pmos w=2u  l=0.13u ng=1
xqb4  dqb  dq   vdd  vdd sg13_lv_pmos w=2u  l=0.13u ng=1

* output inverter
xon   tcmp dqb  vss  vss sg13_lv_nmos w=2u  l=0.13u ng=1    $ drives 15 fF of arming logic
xop   tcmp dqb  vdd  vdd sg13_lv_pmos w=4u  l=0.13u ng=1

* --------------------------------------------------------------------------
* Wire and bottom-plate loads, estimates
* --------------------------------------------------------------------------
xw1p  inp  vss  cparasitic c=30f                  $ 3 % bottom plate of xc1
xw1n  inn  vss  cparasitic c=30f
xw2p  y1p  vss  cparasitic c=20f                  $ bottom plate of xc2 and wire
xw2n  y1n  vss  cparasitic c=20f
xw3p  y2p  vss  cparasitic c=25f                  $ bottom plate of xc3 and wire
xw3n  y2n  vss  cparasitic c=25f
xw4p  y3p  vss  cparasitic c=25f                  $ bottom plate of xc4 and wire
xw4n  y3n  vss  cparasitic c=25f
xw5p  y4p  vss  cparasitic c=5f
xw5n  y4n  vss  cparasitic c=5f
xw6   bo   vss  cparasitic c=3f                   $ wire to the inverter
xw7   ra   vss  cparasitic c=3f                   $ ramp wires
xw8   rb   vss  cparasitic c=3f

.ends tcomp
