* --------------------------------------------------------------------------
* tia.spice
* Main and dummy shunt-feedback TIA
* --------------------------------------------------------------------------

.subckt tia in vbl out fbk ref vbn vdd vss

* --------------------------------------------------------------------------
* Main amplifier
* --------------------------------------------------------------------------

xm1    out   in    vss   vss  sg13_lv_nmos w=140u l=0.13u ng=28   $ 21 mS at 1.65 mA, gm/ID 13, sinks the clamp current
xrl    vdd   out   vss   rppd w=1u l=10u                          $ 2.6 kohm, sets A0 near 7 with ro of xm1
xmp    out   pgf   vdd   vdd  sg13_lv_pmos w=100u l=0.2u ng=20   $ 1.4 mA, 14x the local reference
xcout  out   vss   cparasitic c=20f                               $ wire estimate

* Feedback
xrf    in    fbk   vss   rppd w=1u l=14u                          $ 3.6 kohm, R_in near 380 ohm
xmfs   in    in    fbk   vss  sg13_lv_nmos w=14u l=0.13u ng=2    $ takes over once out bottoms, 14 um keeps 2 mA off the early side
xmfa   in    in    fmid  vss  sg13_lv_nmos w=100u l=0.13u ng=20  $ stacked pair, small to keep in capacitance low
xmfb   fmid  fmid  fbk   vss  sg13_lv_nmos w=100u l=0.13u ng=20  $ second half of the pair

* Input clamp
* The drop of the stacked pair follows the NMOS threshold, which let in reach
* 1.49 V at ss_cold. This clamp follows vdd instead. xmcs conducts once in is
* about one PMOS threshold above pcl, and xmck then sinks the rest of the echo,
* so a 20 mA echo stays within vdd + 0.27 V at ss_cold.
xmcs   cg    pcl   in    vdd  sg13_lv_pmos w=10u l=0.13u ng=2    $ sense, 10 um puts the 20 mA peak at vdd + 0.22 V at tt
xrcg   cg    vss   vss   rppd w=0.5u l=4.8u                       $ 2.5 kohm, xmck on at about 160 uA of sense current
xmck   in    cg    vss   vss  sg13_lv_nmos w=100u l=0.13u ng=20  $ sinks 20 mA
xmpcr  pcl   pcl   vdd   vdd  sg13_lv_pmos w=20u l=0.13u ng=4    $ 0.5 uA/um, one threshold below vdd
xmpcn  pcl   vbn   vss   vss  sg13_lv_nmos w=1u l=0.5u ng=1      $ 10 uA
xcpcl  vdd   pcl   cap_cmim w=18.3u l=18.3u                       $ 0.5 pF, holds pcl on an echo

* Start-up and return lobe
* Off at rest, when out and in sit together. It charges the 100 nF on vbl
* through the inductor at power-up and holds in above ground on the return lobe.
xmsu   vdd   fbk   in    vss  sg13_lv_nmos w=20u l=0.13u ng=4    $ sources the return lobe of 20 mA

* Input protection
xesdp  vdd   in    vss   diodevdd_2kv                             $ kit pad protection
xesdn  vdd   in    vss   diodevss_2kv
xcin   in    vss   cparasitic c=50f                               $ pad and wire estimate

* --------------------------------------------------------------------------
* Load reference
* --------------------------------------------------------------------------

xmpd   pg    pg    vdd   vdd  sg13_lv_pmos w=7.2u l=0.2u ng=2    $ 1:14 of xmp
xmnd   pg    vbn   vss   vss  sg13_lv_nmos w=10u l=0.5u ng=2     $ 100 uA from the bias block

* The load copies the reference 14 times, and its noise with it, so the
* gate is filtered (50 kohm, 2 pF, 1.6 MHz) to keep that noise off the input.
xrpg   pg    pgf   vss   rppd w=0.5u l=96u                        $ 50 kohm
xcpg   vdd   pgf   cap_cmim w=36u l=36u                           $ 2 pF

* --------------------------------------------------------------------------
* Dummy, a half-scale copy on vbl
* --------------------------------------------------------------------------

xm1d   od    vbl   vss   vss  sg13_lv_nmos w=70u l=0.13u ng=14   $ half of xm1, so vbl sits at the main input level
xrld   vdd   od    vss   rppd w=1u l=20u                          $ twice xrl
xmpdd  od    pgf   vdd   vdd  sg13_lv_pmos w=50u l=0.2u ng=10   $ half of xmp
xrfd   vbl   od    vss   rppd w=1u l=28u                          $ twice xrf
xmfsd  vbl   vbl   od    vss  sg13_lv_nmos w=5u l=0.13u ng=1     $ matches xmfs; the clamp pair sees no echo here
xmsud  vdd   od    vbl   vss  sg13_lv_nmos w=40u l=0.13u ng=8     $ charges the 100 nF at power-up

* Output low-pass
xrlp   od    ref   vss   rppd w=0.5u l=38u                        $ 20 kohm, with xclp a 4 MHz corner
xclp   ref   vss   cap_cmim w=36u l=36u                           $ 1.9 pF

.ends tia
