# Extracted Biquad Netlist

## 1 Design

The drawn biquad (build/biquad.gds from layout/biquad.py) is extracted by Magic with
`signoff extract layout/extract.toml biquad --to build/extracted/magic`. Magic writes one PSP
instance for each of the 602 drawn fingers, each with its own junction areas and perimeters.
layout/merge.py joins the fingers that share terminals, model, length, finger width and every other
parameter into one instance with m set to their count, and gives that instance the mean areas and
perimeters, so every total is kept. A finger drawn with source and drain exchanged adds its drain
values to the source side. The 602 instances become 35, and every other line (MIM capacitors, poly
resistors, the 336 wiring capacitors) is copied unchanged.

Both configurations simulate the merged netlist, build/extracted/biquad_merged.spice, through a
`[[cell]]` with `extracted` in signoff/bazxing.toml and signoff/biquad.toml. In the match that
signoff runs on a project's own netlist, the merged netlist and the schematic match uniquely
(`biquad_stab` run of signoff/biquad.toml at tt), and the pex check of signoff/biquad.toml
passes on it with 2088 fF of wiring (`signoff run signoff/biquad.toml --only pex`, commit
b9b6acf's netlist and configuration). The Makefile builds the netlist before every
target that runs a channel bench, including `typical` and `corners`.

layout/extract.toml is an extraction configuration only and is never signed off. It is needed
because `signoff extract` on a configuration that names its own netlist copies that netlist back
rather than writing Magic's.

## 2 Cause of the Earlier Difference

The earlier merge set ng to the finger count and summed w and the junction values. The kit's card
(sg13g2_moslv_parm.lib) gives the outer fringe capacitance per width as `cfrw = 2e-16 / ng` for the
NMOS and `1e-16 / ng` for the PMOS. The sg13_lv subcircuits pass ng to PSP 103 as nf, and PSP
computes the fringe (CFR = CFRW times Wcv) for one finger of width w/nf and multiplies it by the
finger count. One instance with ng fingers therefore carries the outer fringe of a single finger,
while ng instances of one finger carry it ng times. On the 5 um NMOS fingers this is about 1.0 fF on
each gate edge of every finger, so the merged xm1p lacked 35 fF on its drain side and 35 fF on its
source side.

The junctions are not the cause. With `swjuncap = 3` PSP takes AS/nf as the bottom area of one
finger, PS/nf less the finger's effective width as its STI edge, and that width as its gate edge,
and multiplies by the finger count. These are linear in the given values, so the summed areas and
perimeters of the merged netlist give exactly the junction capacitance of Magic's values. Current
and transconductance do not depend on the fringe, so the DC figures agreed in both netlists.

The schematic also writes ng, so it carries the same reduced fringe as the ng merge. This is why a
comparison against the schematic could not tell the two netlists apart. Magic's netlist follows the
drawn device, because every drawn finger has both of its gate edges and each is simulated with the
kit's card for one finger. m multiplies a whole single-finger device, so the merge with m keeps the
fringe of every finger.

## 3 One Transistor

`python3 layout/compare_netlists.py device` takes the fingers of three drawn devices from Magic's
netlist and simulates each in four forms at tt: finger by finger as Magic writes them (fingers),
one instance with ng as the earlier merge wrote it (ng), one instance with m as the merge writes it
now (m), and the ng instance on a copy of the kit's models in which cfrw is not divided by ng
(ng_fringe). The NMOS runs at VGS = 0.5 V and VDS = 0.6 V with its body at the source voltage, and the PMOS at
VSG = 0.5 V and VSD = 0.6 V with source and body on one net, as drawn. Capacitances are taken from
the imaginary part of the terminal currents at 1 MHz with one terminal driven, so Cdg is the drain
current for a gate drive. The results are listed below (model, kit tt, fingers
from the extracted layout, commit b9b6acf).

| Device | Fingers | Netlist | ID (uA) | gm (mS) | gds (mS) | Cgg (fF) | Cdg (fF) | Cdd (fF) | Css (fF) |
|---|---|---|---|---|---|---|---|---|---|
| xm1p, NMOS 5 um, L 0.3 um | 36 | fingers   | 3576  | 31.95 | 1.406   | 443.7 | 184.8 | 120.5 | 322.2 |
|                           |    | ng        | 3576  | 31.95 | 1.406   | 373.9 | 149.3 | 85.32 | 287.6 |
|                           |    | m         | 3576  | 31.95 | 1.406   | 443.7 | 184.8 | 120.5 | 322.2 |
|                           |    | ng_fringe | 3576  | 31.95 | 1.406   | 443.7 | 184.8 | 120.5 | 322.2 |
| xm2n, NMOS 4.5 um, L 0.3 um | 44 | fingers | 3851  | 34.64 | 1.527   | 487.5 | 202.8 | 132.6 | 354.3 |
|                           |    | ng        | 3851  | 34.64 | 1.527   | 410.3 | 163.6 | 93.68 | 315.9 |
|                           |    | m         | 3851  | 34.64 | 1.527   | 487.5 | 202.8 | 132.6 | 354.3 |
|                           |    | ng_fringe | 3851  | 34.64 | 1.527   | 487.5 | 202.8 | 132.6 | 354.3 |
| xl1p, PMOS 4 um, L 0.5 um | 38 | fingers   | 280.1 | 3.239 | 0.03437 | 572.8 | 205.8 | 77.06 | 391.3 |
|                           |    | ng        | 280.1 | 3.239 | 0.03437 | 543.1 | 191.0 | 62.21 | 376.5 |
|                           |    | m         | 280.1 | 3.239 | 0.03437 | 572.8 | 205.8 | 77.06 | 391.3 |
|                           |    | ng_fringe | 280.1 | 3.239 | 0.03437 | 572.8 | 205.8 | 77.06 | 391.3 |

The ng form differs from the fingers by up to 29 % (Cdd of the NMOS) and only in capacitance. The
m form and the ng form with the undivided fringe agree with the fingers in every figure to the
four digits printed.

## 4 Biquad Alone

`python3 layout/compare_netlists.py biquad` runs the biquad alone on Magic's netlist, on the ng form
and on the merged netlist, with the bench of benches/blocks/biquad_ac.spice: 100 uA bias references,
each input driven through 200 ohm from half of the differential source, and 40 fF on each output.
The AC sweep runs from 1 MHz to 1 GHz at 100 points a decade. The operating point and noise are
listed below (extracted layout, kit tt, commit b9b6acf).

| Netlist | Supply (mA) | Output common mode (V) | Input noise at 100 MHz (nV/rtHz) | Input noise 1 MHz to 1 GHz (uV rms) |
|---|---|---|---|---|
| Magic's, one instance a finger | 3.593 | 0.6957 | 6.575 | 605.6 |
| ng form, earlier merge         | 3.593 | 0.6957 | 6.429 | 546.9 |
| m form, build/extracted/biquad_merged.spice | 3.593 | 0.6957 | 6.575 | 605.6 |

The differential response of each merged form is compared with Magic's in the table below. The
error is that of the magnitude, and the phase is the difference in degrees (same run).

| Frequency (MHz) | Magic's (V/V) | ng form (V/V) | ng error (%) | ng phase (deg) | m form (V/V) | m error (%) | m phase (deg) |
|---|---|---|---|---|---|---|---|
| 1    | 0.1182 | 0.1182 | +0.006 | +0.10  | 0.1182 | 0.000 | 0.000 |
| 10   | 1.0112 | 1.0158 | +0.45  | +0.88  | 1.0112 | 0.000 | 0.000 |
| 100  | 1.8571 | 1.9053 | +2.59  | +5.03  | 1.8571 | 0.000 | 0.000 |
| 200  | 1.4824 | 1.6150 | +8.95  | +9.40  | 1.4824 | 0.000 | 0.000 |
| 300  | 0.9384 | 1.0970 | +16.90 | +10.15 | 0.9384 | 0.000 | 0.000 |
| 500  | 0.3821 | 0.4688 | +22.68 | +9.41  | 0.3821 | 0.000 | 0.000 |
| 1000 | 0.0912 | 0.1144 | +25.43 | +11.61 | 0.0912 | 0.000 | 0.000 |

Over the whole sweep the m form stays within 2e-6 % in magnitude and 4e-7 degrees in phase of
Magic's netlist, against 25.4 % and 11.6 degrees for the ng form. Note that Magic's netlist ties its
floating metal through 1e15 ohm and the merged netlist through 1 Gohm (note 43), which leaves no
trace in the response.

## 5 Channel and Block Sign-off

The channel and block benches were run at tt with `signoff sim` on each netlist. The merged
netlist runs from signoff/bazxing.toml and signoff/biquad.toml. These files and layout/merge.py
are the same from commit 26ad354 to b9b6acf, and every channel run here was made in that range.
Magic's netlist and the earlier ng merge (layout/merge.py of commit 7c99192) run from copies of
these files in build/ that differ only in the `extracted` key. All other blocks are schematics.
The figures are listed below.

| Figure | Bench | Magic's netlist | Earlier ng merge | Merged with m |
|---|---|---|---|---|
| Peak transimpedance (kohm)       | ac          | 17.798 | 19.953 | 17.798 |
| Upper corner (MHz)               | ac          | 287.54 | 290.63 | 287.54 |
| Input noise (nA rms)             | ac          | 91.313 | 85.602 | 91.313 |
| Walk, 2 uA to 20 mA (ps)         | walk        | 248.60 | 255.66 | 248.27 |
| Least CMFB phase margin (deg)    | biquad_stab | 59.999 | 54.742 | 59.999 |

Magic's netlist and the merge with m agree in the AC figures to every digit printed. Their walk
differs by 0.33 ps, and no single delay by more than 0.4 ps of its 5.1 to 5.3 ns, which is within
the transient tolerance (reltol 1e-4), because the two netlists take different time steps.

The walk and ac benches were also run at the other corners on the merged netlist, and the walk on
the earlier ng merge as well, with the figures below. At ff_cold the 20 mA echo comes 145 ps later with the fringe of every finger, which shortens
the walk by 71 ps.

| Corner | Walk, merged with m (ps) | Walk, ng merge (ps) | Peak transimpedance (kohm) | Upper corner (MHz) | Input noise (nA rms) |
|---|---|---|---|---|---|
| tt      | 248.27 | 255.66 | 17.798 | 287.54 | 91.313 |
| ss_cold | 247.11 | 247.32 | 17.928 | 282.44 | 77.619 |
| ss_hot  | 255.99 | 263.06 | 12.693 | 281.97 | 118.44 |
| ff_cold | 162.82 | 233.73 | 22.367 | 299.29 | 74.808 |

The CPU time of one `signoff sim` command at tt is listed below, measured with /usr/bin/time as
user plus system seconds, including signoff's own extraction and match of the biquad. Every run
shared the machine with other work, which moves such figures by 10 to 20 %. Of the two walk runs
of each merge, the second ones (200.2 s and 197.4 s) ran at the same time as each other.

| Bench | Magic's netlist (s) | Merged with m (s) | Earlier ng merge (s) |
|---|---|---|---|
| ac   | 125.6 | 41.2           | 40.3           |
| walk | 608.4 | 217.3 and 200.2 | 174.3 and 197.4 |

The merge with m costs what the ng merge did, about a third of Magic's netlist.

## 6 Other Differences

The merge was checked for the other ways in which a merged instance can differ from its fingers.

| Item | Earlier merge | Merge now |
|---|---|---|
| Finger width | not in the key, so the twelve shorted dummies of 5 um and 4.5 um became one 58 um instance with ng 12 | in the key, so fingers of another width stay apart |
| as = 0 | summed with the dummy that carries the large vss diffusion, so the kit took the given values | fingers with as = 0 stay apart and keep as = 0, so the kit computes their areas from w, z1 and z2 as for each finger |
| z1 and z2 | used by the kit only when as = 0 | the same |
| Rounding | six significant digits | nine significant digits |
| Mismatch | one draw for the instance; delvto and factuo sigma from the total area, the 2 nm length and 4 nm width draws on the total device | one draw for the instance; delvto and factuo sigma from m times the finger area, so the same; the 4 nm width draw now falls on the finger width (0.08 % of 5 um against 0.002 % of 180 um) |

The dummies have all four terminals on vss, so neither of the first two items moved a figure of the
biquad. In a mismatch run Magic's netlist draws every finger apart. Its threshold and mobility
spread then equals that of a merged instance, but its 2 nm length draws average over the fingers, which
shrinks their effect by the square root of the finger count (six for 36 fingers) against the
single draw of either merge (0.67 % of L 0.3 um). No
mismatch run was made on either netlist for this comparison.

## 7 Schematic Cells

The same card divides the fringe of every schematic device with ng greater than one.
`python3 layout/compare_netlists.py fringe` estimates, for each cell, the outer fringe that its ng
devices lack against the same fingers drawn, as 2 (ng - 1) cfrw w/ng on both gate edges. The
figures below are from the schematics at commit b9b6acf.

| Cell | Devices with ng > 1 | Fringe lacking (fF) | Largest device | Its share (fF) |
|---|---|---|---|---|
| acomp   | 24 | 315 | xd4p | 23  |
| bias    | 9  | 178 | xmg2 | 126 |
| biquad  | 30 | 899 | xm3p | 142 |
| postamp | 10 | 208 | xm3b | 38  |
| tcomp   | 20 | 209 | xm4t | 28  |
| tia     | 14 | 252 | xm1  | 54  |

For the biquad this fringe is part of what Magic's netlist adds to the schematic. The other cells
will gain theirs when they are drawn, and until then their schematic runs are that much too light
on gate fringe.
