* --------------------------------------------------------------------------
* postamp.spice
* Two-pair resistor-load post-amplifier with output followers
* --------------------------------------------------------------------------

.subckt postamp inp inn outp outn vbn vbg vdd vss

* input coupling
* A 70 MHz high-pass ahead of the first limiting pair takes charge off the
* wide lobes that a clipped TIA output leaves after the biquad, so large echoes
* cross earlier.
xcp   inp  gp   cap_cmim w=31.6u l=31.6u                 $ 1.5 pF, 0.95 of the input at the gate
xcn   inn  gn   cap_cmim w=31.6u l=31.6u
xrgp  gp   cm   vss rppd w=1.5u l=7.9u                   $ 1.37 kohm, 70 MHz corner, noise as kT/C
xrgn  gn   cm   vss rppd w=1.5u l=7.9u

* input common mode
* A replica of the first pair stands on a resistor, so the tail sits near
* 0.38 V at tt whatever the threshold. Tapping the biquad output common mode
* left the tail about 40 mV at ss_hot once the tail current rose with vbg.
xrct  vdd  cm   vss rppd w=0.5u l=41u                    $ 21 kohm, 20 uA at tt
xmcr  cm   cm   cmr  vss sg13_lv_nmos w=4u l=0.3u ng=1   $ first pair density, 5 uA/um
xrcb  cmr  vss  vss rppd w=0.5u l=33.6u                  $ 17.5 kohm, 0.35 V under the replica
xccm  cm   vss  cap_cmim w=20u l=20u                     $ 0.6 pF, quiet common mode

* first pair
* The gates sit near 0.78 V at tt and the pair runs at a low current density
* for a small VGS, which keeps its tail in saturation. Its noise stays flat up
* to the first pole and counts to 10 GHz, so the pair is wide and xc1 holds
* that pole.
xm1a  x1n  gp   tail1 vss sg13_lv_nmos w=48u  l=0.3u ng=6    $ gm/ID 15 at L 0.3, 75 fF per input
xm1b  x1p  gn   tail1 vss sg13_lv_nmos w=48u  l=0.3u ng=6
xm1t  tail1 vbg vss   vss sg13_lv_nmos w=48u  l=0.5u ng=12   $ 420 uA at tt, gm tracks the loads
xr1a  vdd  x1n  vss rppd w=3u l=10.8u                        $ 950 ohm, gain of 2.7 as at 160 uA
xr1b  vdd  x1p  vss rppd w=3u l=10.8u
xc1   x1p  x1n  cap_cmim w=5.3u l=5.3u                       $ 42 fF, pole 1.2 GHz on the second pair

* second pair
* Wider pairs limit earlier and made the 20 mA echo later (walk 293 ps at tt
* with 96 um and 30 um pairs), so the pairs stay narrow.
xm2a  x2n  x1p  tail2 vss sg13_lv_nmos w=15u  l=0.2u ng=3    $ gm/ID 11 at L 0.2, 69 mV tail room at ss_hot
xm2b  x2p  x1n  tail2 vss sg13_lv_nmos w=15u  l=0.2u ng=3
xm2t  tail2 vbg vss   vss sg13_lv_nmos w=40u  l=0.5u ng=8    $ 380 uA at tt
xr2a  vdd  x2n  vss rppd w=2u l=12u                          $ 1.6 kohm, drop limited by follower room
xr2b  vdd  x2p  vss rppd w=2u l=12u

* output followers
xm3a  vdd  x2p  outp  vss sg13_lv_nmos w=100u l=0.3u ng=20   $ 8 uA/um, low VGS for tail room at ss_hot
xm3b  vdd  x2n  outn  vss sg13_lv_nmos w=100u l=0.3u ng=20
xm3ta outp vbn  vss   vss sg13_lv_nmos w=80u  l=0.5u ng=16   $ 0.8 mA, 2.9 GHz into 0.5 pF
xm3tb outn vbn  vss   vss sg13_lv_nmos w=80u  l=0.5u ng=16

* wire loads, estimates
xw1p  x1p  vss  cparasitic c=3f                              $ pair-to-pair wire
xw1n  x1n  vss  cparasitic c=3f
xw2p  x2p  vss  cparasitic c=3f                              $ pair-to-follower wire
xw2n  x2n  vss  cparasitic c=3f

.ends postamp
