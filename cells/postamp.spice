* --------------------------------------------------------------------------
* postamp.spice
* Two-pair resistor-load post-amplifier with output followers
* --------------------------------------------------------------------------

.subckt postamp inp inn outp outn vbn vbg vdd vss

* input coupling
* A 70 MHz high-pass ahead of the first limiting pair takes charge off the
* wide lobes that a clipped TIA output leaves after the biquad, so large echoes
* cross earlier. The gates return to the biquad output common mode.
xcp   inp  gp   cap_cmim w=31.6u l=31.6u                 $ 1.5 pF, 0.95 of the input at the gate
xcn   inn  gn   cap_cmim w=31.6u l=31.6u
xrgp  gp   cm   vss rppd w=1.5u l=7.9u                   $ 1.37 kohm, 70 MHz corner, noise as kT/C
xrgn  gn   cm   vss rppd w=1.5u l=7.9u
xrcp  inp  cm   vss rppd w=0.5u l=96u                    $ 50 kohm, common-mode tap
xrcn  inn  cm   vss rppd w=0.5u l=96u

* first pair
* The gates sit near 0.70 V, so this pair runs at a low current density for a
* small VGS, which keeps its tail in saturation. Its noise stays flat up to the
* first pole and counts to 10 GHz, so the pair is wide and xc1 holds that pole.
xm1a  x1n  gp   tail1 vss sg13_lv_nmos w=96u  l=0.3u ng=12   $ gm/ID 17 at L 0.3, low VGS for tail room
xm1b  x1p  gn   tail1 vss sg13_lv_nmos w=96u  l=0.3u ng=12
xm1t  tail1 vbg vss   vss sg13_lv_nmos w=48u  l=0.5u ng=12   $ 480 uA at tt, gm tracks the loads
xr1a  vdd  x1n  vss rppd w=3u l=9.2u                         $ 810 ohm, with the wider pair a gain near 2.7
xr1b  vdd  x1p  vss rppd w=3u l=9.2u
xc1   x1p  x1n  cap_cmim w=5.3u l=5.3u                       $ 42 fF, pole 1.2 GHz on the second pair

* second pair
xm2a  x2n  x1p  tail2 vss sg13_lv_nmos w=30u  l=0.2u ng=6    $ gm/ID 12 at L 0.2, less drop for the gain
xm2b  x2p  x1n  tail2 vss sg13_lv_nmos w=30u  l=0.2u ng=6
xm2t  tail2 vbg vss   vss sg13_lv_nmos w=40u  l=0.5u ng=8    $ 400 uA at tt
xr2a  vdd  x2n  vss rppd w=2u l=9u                           $ 1.2 kohm, drop limited by follower room
xr2b  vdd  x2p  vss rppd w=2u l=9u 

* output followers
xm3a  vdd  x2p  outp  vss sg13_lv_nmos w=80u  l=0.3u ng=16   $ 12 uA/um, low VGS for tail room
xm3b  vdd  x2n  outn  vss sg13_lv_nmos w=80u  l=0.3u ng=16
xm3ta outp vbn  vss   vss sg13_lv_nmos w=100u l=0.5u ng=20   $ 1 mA, 3 GHz into 0.5 pF
xm3tb outn vbn  vss   vss sg13_lv_nmos w=100u l=0.5u ng=20

* wire loads, estimates
xw1p  x1p  vss  cparasitic c=3f                              $ pair-to-pair wire
xw1n  x1n  vss  cparasitic c=3f
xw2p  x2p  vss  cparasitic c=3f                              $ pair-to-follower wire
xw2n  x2n  vss  cparasitic c=3f

.ends postamp
