* --------------------------------------------------------------------------
* acomp.spice
* Arming comparator with arming and output latches
* --------------------------------------------------------------------------

.subckt acomp inp inn tcmp rearm tout armed vbn vbp vbg vdd vss

* --------------------------------------------------------------------------
* Input coupling
* --------------------------------------------------------------------------
* The input coupling is the CR half of the CR-RC that shapes the second lobe
* for the decision. At 120 MHz it also clears the tail of a 20 mA echo long
* before rearm releases the latches.
xcinp  inp    gatep  cap_cmim     w=26u   l=26u           $ 1 pF, 120 MHz with 1.33 k
xcinn  inn    gaten  cap_cmim     w=26u   l=26u           $ 1 pF, 120 MHz with 1.33 k
xrbp   gatep  vcm    vss  rppd    w=1u    l=4.6u          $ 1.33 k bias, 120 MHz corner
xrbn   gaten  vcm    vss  rppd    w=1u    l=4.6u          $ 1.33 k bias, 120 MHz corner

* input common mode
* The replica sits one V_GS of the pair above 0.25 V, so the gain tail keeps
* its headroom whatever the threshold voltage.
xcmp   vcm    vbp    vdd  vdd  sg13_lv_pmos  w=5u   l=0.5u  ng=1   $ 25 uA from vbp
xcmn   vcm    vcm    vcmr vss  sg13_lv_nmos  w=5u   l=0.3u  ng=1   $ pair density, 5 uA/um
xcmr   vcmr   vss    vss  rppd    w=1u    l=37u           $ 10 k, 0.25 V under the replica
xcmc   vcm    vss    cap_cmim     w=20u   l=20u           $ 0.6 pF, quiet common mode

* --------------------------------------------------------------------------
* Gain stages
* --------------------------------------------------------------------------
* Four pairs of about 2.9 each, because gm/gds near 23 at L 0.3 leaves no room
* for more gain on one resistor load at 1.08 V. The tails run on vbg, so gm
* follows 1/R and the gain stays near gm R over the corners. The fourth pair
* lifts the trip at the threshold pair well above the offsets behind it.
xg1t   g1tail vbg    vss  vss  sg13_lv_nmos  w=60u  l=0.5u  ng=12  $ 530 uA at tt, gm tracks the loads
xg1p   mid1n  gatep  g1tail vss sg13_lv_nmos w=60u  l=0.3u  ng=6   $ 5 uA/um, gm/ID 15
xg1n   mid1p  gaten  g1tail vss sg13_lv_nmos w=60u  l=0.3u  ng=6   $ 5 uA/um, gm/ID 15
xg1ln  vdd    mid1n  vss  rppd    w=2u    l=6.2u          $ 840 ohm, 0.23 V drop
xg1lp  vdd    mid1p  vss  rppd    w=2u    l=6.2u          $ 840 ohm, 0.23 V drop

* low-pass, the RC half of the shaping
xcf    mid1p  mid1n  cap_cmim     w=20.5u l=20.5u         $ 0.63 pF differential, 150 MHz
xw1p   mid1p  vss    cparasitic   c=20f                   $ wire estimate
xw1n   mid1n  vss    cparasitic   c=20f                   $ wire estimate

xg2t   g2tail vbg    vss  vss  sg13_lv_nmos  w=60u  l=0.5u  ng=12  $ 530 uA at tt, gm tracks the loads
xg2p   mid2n  mid1p  g2tail vss sg13_lv_nmos w=60u  l=0.3u  ng=6   $ 5 uA/um, gm/ID 15
xg2n   mid2p  mid1n  g2tail vss sg13_lv_nmos w=60u  l=0.3u  ng=6   $ 5 uA/um, gm/ID 15
xg2ln  vdd    mid2n  vss  rppd    w=2u    l=6.2u          $ 840 ohm, 0.23 V drop
xg2lp  vdd    mid2p  vss  rppd    w=2u    l=6.2u          $ 840 ohm, 0.23 V drop
xw2p   mid2p  vss    cparasitic   c=20f                   $ wire estimate
xw2n   mid2n  vss    cparasitic   c=20f                   $ wire estimate

* stage 3 coupling
* Four stages in a row would carry the first stage offset, times 24, into the
* last and compress its gain by seed, so stage 3 is coupled. Its gates return
* to the mid-point of the stage 2 outputs, the old common mode.
xc3p   mid2p  a3p    cap_cmim     w=41u   l=41u           $ 2.5 pF, 7 % lost to the stage 3 input with Miller
xc3n   mid2n  a3n    cap_cmim     w=41u   l=41u           $ 2.5 pF
xm3p   mid2p  m2     vss  rppd    w=0.5u  l=38u           $ 20 k tap, 4 % of the load
xm3n   mid2n  m2     vss  rppd    w=0.5u  l=38u           $ 20 k tap
xr3p   a3p    m2     vss  rppd    w=0.5u  l=7.5u          $ 4 k, 16 MHz corner
xr3n   a3n    m2     vss  rppd    w=0.5u  l=7.5u          $ 4 k, 16 MHz corner

xg3t   g3tail vbg    vss  vss  sg13_lv_nmos  w=60u  l=0.5u  ng=12  $ 530 uA at tt, gm tracks the loads
xg3p   mid3n  a3p    g3tail vss sg13_lv_nmos w=60u  l=0.3u  ng=6   $ 5 uA/um, gm/ID 15
xg3n   mid3p  a3n    g3tail vss sg13_lv_nmos w=60u  l=0.3u  ng=6   $ 5 uA/um, gm/ID 15
xg3ln  vdd    mid3n  vss  rppd    w=2u    l=6.2u          $ 840 ohm, 0.23 V drop
xg3lp  vdd    mid3p  vss  rppd    w=2u    l=6.2u          $ 840 ohm, 0.23 V drop
xw3p   mid3p  vss    cparasitic   c=20f                   $ wire estimate
xw3n   mid3n  vss    cparasitic   c=20f                   $ wire estimate

xg4t   g4tail vbg    vss  vss  sg13_lv_nmos  w=60u  l=0.5u  ng=12  $ 530 uA at tt, gm tracks the loads
xg4p   outn   mid3p  g4tail vss sg13_lv_nmos w=60u  l=0.3u  ng=6   $ 5 uA/um, gm/ID 15
xg4n   outp   mid3n  g4tail vss sg13_lv_nmos w=60u  l=0.3u  ng=6   $ 5 uA/um, gm/ID 15
xg4ln  vdd    outn   vss  rppd    w=2u    l=6.2u          $ 840 ohm, 0.26 V drop
xg4lp  vdd    outp   vss  rppd    w=2u    l=6.2u          $ 840 ohm, 0.26 V drop
xw4p   outp   vss    cparasitic   c=20f                   $ wire estimate
xw4n   outn   vss    cparasitic   c=20f                   $ wire estimate

* coupling to the threshold pair
* Stages 3 and 4 amplify their own offset by 8 at DC, so the pair is coupled
* again. Its gates return to vcm, which leaves both pair devices well out of
* triode at ss_cold.
xcop   outp   pairp  cap_cmim     w=26u   l=26u           $ 1 pF, 40 MHz with 4 k
xcon   outn   pairn  cap_cmim     w=26u   l=26u           $ 1 pF, 40 MHz with 4 k
xrpp   pairp  vcm    vss  rppd    w=1u    l=15u           $ 4 k bias, wide for the trip ratio
xrpn   pairn  vcm    vss  rppd    w=1u    l=15u           $ 4 k bias
xrpt   vdd    pairp  vss  rppd    w=1u    l=115u          $ 30 k, lifts pairp by the trip

* --------------------------------------------------------------------------
* Threshold pair
* --------------------------------------------------------------------------
* The pair is matched, and xrpt lifts the reference gate through xrpp, so the
* trip is a resistor ratio times vdd - vcm, about 42 mV at tt. Over the
* corners the noise at the comparator input moves with vdd and not with
* absolute temperature, which is why the trip is not set by unequal devices.
* The trip is about 27 times the offset of the pair and the stage behind it
* (1.6 mV sigma). A larger pair at the same current was slower and doubled
* the threshold.
xtt    ttail  vbn    vss  vss  sg13_lv_nmos  w=4u   l=0.5u  ng=1   $ 40 uA tail
xtha   cmpx   pairn  ttail vss sg13_lv_nmos  w=60u  l=0.5u  ng=12  $ signal side, 0.33 uA/um, gm/ID 25
xthb   cmpy   pairp  ttail vss sg13_lv_nmos  w=60u  l=0.5u  ng=12  $ matched to xtha

* diode loads, no positive feedback
xtdx   cmpx   cmpx   vdd  vdd  sg13_lv_pmos  w=20u  l=0.5u  ng=4   $ 1 uA/um, low VSG for pair room at ss_cold
xtdy   cmpy   cmpy   vdd  vdd  sg13_lv_pmos  w=20u  l=0.5u  ng=4
xwcx   cmpx   vss    cparasitic   c=5f                    $ wire estimate
xwcy   cmpy   vss    cparasitic   c=5f                    $ wire estimate

* second stage
* A 5T stage at 100 uA turns the diode voltages into one swing fast enough to
* decide inside the lobe. It adds its offset divided by the first stage gain.
xst    stail  vbn    vss  vss  sg13_lv_nmos  w=10u  l=0.5u  ng=2   $ 100 uA tail
xsa    sd     cmpy   stail vss sg13_lv_nmos  w=40u  l=0.5u  ng=8   $ 1.25 uA/um, wide for its offset
xsb    cmpz   cmpx   stail vss sg13_lv_nmos  w=40u  l=0.5u  ng=8
xsd    sd     sd     vdd  vdd  sg13_lv_pmos  w=20u  l=0.5u  ng=4   $ mirror diode
xsm    cmpz   sd     vdd  vdd  sg13_lv_pmos  w=20u  l=0.5u  ng=4   $ mirror output

* CMOS stage
xa1n   armb   cmpz   vss  vss  sg13_lv_nmos  w=1u   l=0.13u ng=1   $ small load on cmpz
xa1p   armb   cmpz   vdd  vdd  sg13_lv_pmos  w=2u   l=0.13u ng=1
xa2n   arm    armb   vss  vss  sg13_lv_nmos  w=1u   l=0.13u ng=1   $ drives one NAND3 input
xa2p   arm    armb   vdd  vdd  sg13_lv_pmos  w=2u   l=0.13u ng=1

* --------------------------------------------------------------------------
* Arming latch
* --------------------------------------------------------------------------
* rearm inverter
xrin   rearmb rearm  vss  vss  sg13_lv_nmos  w=1u   l=0.13u ng=1   $ rearm is slow, minimum size
xrip   rearmb rearm  vdd  vdd  sg13_lv_pmos  w=2u   l=0.13u ng=1

* set gate, NAND of arm, tcmp and rearmb
xsan1  setab  arm    sa1  vss  sg13_lv_nmos  w=2u   l=0.13u ng=1   $ three in series, doubled
xsan2  sa1    tcmp   sa2  vss  sg13_lv_nmos  w=2u   l=0.13u ng=1
xsan3  sa2    rearmb vss  vss  sg13_lv_nmos  w=2u   l=0.13u ng=1
xsap1  setab  arm    vdd  vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1   $ pull-up only resets setab
xsap2  setab  tcmp   vdd  vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1
xsap3  setab  rearmb vdd  vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1

* NAND pair, armq = NAND(setab, armqb) and armqb = NAND(rearmb, armq)
xaqn1  armq   setab  aq1  vss  sg13_lv_nmos  w=1.5u l=0.13u ng=1   $ two in series
xaqn2  aq1    armqb  vss  vss  sg13_lv_nmos  w=1.5u l=0.13u ng=1
xaqp1  armq   setab  vdd  vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1   $ sets armq inside the lobe
xaqp2  armq   armqb  vdd  vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1
xabn1  armqb  rearmb ab1  vss  sg13_lv_nmos  w=1.5u l=0.13u ng=1   $ two in series
xabn2  ab1    armq   vss  vss  sg13_lv_nmos  w=1.5u l=0.13u ng=1
xabp1  armqb  rearmb vdd  vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1
xabp2  armqb  armq   vdd  vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1

* armed buffer
xab1n  armd1  armq   vss  vss  sg13_lv_nmos  w=1u   l=0.13u ng=1   $ keeps the latch node light
xab1p  armd1  armq   vdd  vdd  sg13_lv_pmos  w=2u   l=0.13u ng=1
xab2n  armed  armd1  vss  vss  sg13_lv_nmos  w=2u   l=0.13u ng=1   $ 50 fF off the block
xab2p  armed  armd1  vdd  vdd  sg13_lv_pmos  w=4u   l=0.13u ng=1

* --------------------------------------------------------------------------
* Output latch
* --------------------------------------------------------------------------
* The latch is set by armq while tcmp is low. armq can only rise while tcmp
* is high, so this is the first falling edge of tcmp after arming.
xtin   tcmpb  tcmp   vss  vss  sg13_lv_nmos  w=2u   l=0.13u ng=1   $ timing path, fast rise of tcmpb
xtip   tcmpb  tcmp   vdd  vdd  sg13_lv_pmos  w=4u   l=0.13u ng=1

* set gate, NAND of armq, tcmpb and rearmb
xson1  setob  tcmpb  so1  vss  sg13_lv_nmos  w=3u   l=0.13u ng=1   $ tcmpb nearest the output
xson2  so1    armq   so2  vss  sg13_lv_nmos  w=3u   l=0.13u ng=1
xson3  so2    rearmb vss  vss  sg13_lv_nmos  w=3u   l=0.13u ng=1
xsop1  setob  tcmpb  vdd  vdd  sg13_lv_pmos  w=1.5u l=0.13u ng=1   $ pull-up only resets setob
xsop2  setob  armq   vdd  vdd  sg13_lv_pmos  w=1.5u l=0.13u ng=1
xsop3  setob  rearmb vdd  vdd  sg13_lv_pmos  w=1.5u l=0.13u ng=1

* NAND pair, outq = NAND(setob, outqb) and outqb = NAND(rearmb, outq)
xoqn1  outq   setob  oq1  vss  sg13_lv_nmos  w=2u   l=0.13u ng=1   $ two in series
xoqn2  oq1    outqb  vss  vss  sg13_lv_nmos  w=2u   l=0.13u ng=1
xoqp1  outq   setob  vdd  vdd  sg13_lv_pmos  w=2u   l=0.13u ng=1   $ timing path, drives xd1
xoqp2  outq   outqb  vdd  vdd  sg13_lv_pmos  w=2u   l=0.13u ng=1
xobn1  outqb  rearmb ob1  vss  sg13_lv_nmos  w=1u   l=0.13u ng=1   $ feedback side, minimum
xobn2  ob1    outq   vss  vss  sg13_lv_nmos  w=1u   l=0.13u ng=1
xobp1  outqb  rearmb vdd  vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1
xobp2  outqb  outq   vdd  vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1

* --------------------------------------------------------------------------
* tout driver
* --------------------------------------------------------------------------
xd1n   drv1   outq   vss  vss  sg13_lv_nmos  w=3u   l=0.13u ng=1   $ taper 3.3
xd1p   drv1   outq   vdd  vdd  sg13_lv_pmos  w=6u   l=0.13u ng=1
xd2n   drv2   drv1   vss  vss  sg13_lv_nmos  w=10u  l=0.13u ng=2   $ taper 3
xd2p   drv2   drv1   vdd  vdd  sg13_lv_pmos  w=20u  l=0.13u ng=4
xd3n   drv3   drv2   vss  vss  sg13_lv_nmos  w=30u  l=0.13u ng=6   $ taper 2
xd3p   drv3   drv2   vdd  vdd  sg13_lv_pmos  w=60u  l=0.13u ng=12
xd4n   tout   drv3   vss  vss  sg13_lv_nmos  w=60u  l=0.13u ng=12  $ 2 pF in under 300 ps
xd4p   tout   drv3   vdd  vdd  sg13_lv_pmos  w=120u l=0.13u ng=24
xwto   tout   vss    cparasitic   c=50f                   $ wire to pad, estimate

.ends acomp
