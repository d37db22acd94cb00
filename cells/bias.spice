* --------------------------------------------------------------------------
* bias.spice
* Reference mirrors and gm-tracking bias
* --------------------------------------------------------------------------

.subckt bias ibias vbn vbp vbg vdd vss

* --------------------------------------------------------------------------
* Fixed reference from ibias
* --------------------------------------------------------------------------

* NMOS reference
xmn0   ibias ibias vss   vss  sg13_lv_nmos w=10u l=0.5u ng=2   $ 10 uA/um, gm/ID 10, 0.46 V at tt
xcn0   vbn   vss   cap_cmim w=30u l=30u                          $ 1.35 pF, filters reference noise
xrn0   ibias vbn   vss   rppd w=0.5u l=10u                       $ 5.5 kohm, with xcn0 a 20 MHz pole

* PMOS reference
xmn1   vbp   vbn   vss   vss  sg13_lv_nmos w=10u l=0.5u ng=2   $ 1:1 copy of the reference
xmp0   vbp   vbp   vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4   $ 5 uA/um, 0.61 V below vdd at tt
xcp0   vdd   vbp   cap_cmim w=30u l=30u                          $ 1.35 pF to vdd

* --------------------------------------------------------------------------
* gm-tracking reference
* --------------------------------------------------------------------------

* beta multiplier
* The core runs in moderate inversion, where the loop holds gm of xmg1 times
* xrg near constant. L 4 gave a larger rise of current from ff_cold to ss_hot
* than L 2, which the chain gain needs, because the biquad stays on vbn.
xmg1   gn1   gn1   vss   vss  sg13_lv_nmos w=40u l=4u ng=8     $ gm/ID 11 at 47 uA
xmg2   gpg   gn1   gsrc  vss  sg13_lv_nmos w=320u l=4u ng=64   $ 8x xmg1
xrg    gsrc  vss   vss   rppd w=2u l=21u                         $ 2.7 kohm, 47 uA in the core at tt
xmg3   gn1   gpg   vdd   vdd  sg13_lv_pmos w=40u l=1u ng=8     $ long L for mirror accuracy
xmg4   gpg   gpg   vdd   vdd  sg13_lv_pmos w=40u l=1u ng=8
xcs    vdd   gpg   cap_cmim w=20u l=20u                          $ 0.6 pF, holds the mirror gate

* output diode
* Every vbg tail copies the offset of xmg6, and the arming threshold goes as
* the product of six of their gains, so xmg6 is eight unit devices wide.
xmg5   vbg   gpg   vdd   vdd  sg13_lv_pmos w=640u l=1u ng=128 $ sixteen times the core current, 750 uA at tt
xmg6   vbg   vbg   vss   vss  sg13_lv_nmos w=80u l=0.5u ng=16  $ eight unit devices, 9.4 uA/um as every vbg tail
xcg    vbg   vss   cap_cmim w=30u l=30u                          $ 1.35 pF, quiet vbg

* start-up
* With no current in the core, xms2 is off and the weak pull-up lifts gst,
* so xms3 pulls gpg down until the core conducts. Once vbg is up, xms2 holds
* gst near ground and xms3 stays off. xms2 senses vbg rather than the core
* gate, which sits too low at ss_cold to pull gst down.
xms1   gst   vss   vdd   vdd  sg13_lv_pmos w=0.5u l=10u        $ weak pull-up, long L
xms2   gst   vbg   vss   vss  sg13_lv_nmos w=4u l=0.5u         $ sinks well above the pull-up
xms3   gpg   gst   gn1   vss  sg13_lv_nmos w=1u l=0.5u         $ kick current into the core

.ends bias
