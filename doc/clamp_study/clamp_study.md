# Clamp study of the large-echo crossing

## 1 Set-up

The bench network (photodiode 1 pF, Gaussian echo of 2.5 ns FWHM, 250 nH with 8.7 ohm and 0.1 pF,
100 nF at `vbl`) drives an ideal front end: 1 pF of chip capacitance and 375 ohm of input resistance,
with a clamp of 2 ohm above a clamp level. A buffered second-order low-pass at 220 MHz with a Q of
0.7 follows. `clamp_study.py` runs ngspice over the five echoes and six clamp levels and prints
`clamp_study.txt`. The crossing is the first falling zero crossing after the peak, measured from the
echo peak. Ideal elements are used on purpose, because the study bounds what any transistor front
end can do. It is analysis, not part of the IP.

## 2 Results

The table below is taken from `clamp_study.txt` (run of `clamp_study.py`, ideal model). Below the
clamp level the crossing is 1.057 ns after the echo peak at the input and 2.152 ns after the
low-pass, whatever the amplitude.

| clamp level above DC (V) | 20 mA shift at the input (ps) | 20 mA shift after the low-pass (ps) |
|---|---|---|
| 0.6 | 733 | 563 |
| 0.8 | 591 | 446 |
| 1.0 | 477 | 353 |
| 1.2 | 381 | 277 |
| 1.4 | 299 | 214 |
| none | 0 | 0 |

Only the 20 mA echo reaches any of these levels. The linear peak at `in` is 0.275 V for 2 mA and
2.75 V for 20 mA.

## 3 What the oxide allows

The thin-oxide NMOS of SG13G2 is specified for VGS up to 1.65 V at 125 C (SG13G2 Process
Specification, section 2.1), and the input must stay below vdd + 0.3 V so that the kit's vdd ESD
diode does not conduct (design-review finding R6). With `in` resting near 0.55 V this leaves 0.8 V
to 0.95 V of excursion at 1.08 V and 1.2 V. A clamp of 0.8 V to 0.9 V therefore makes the 20 mA
echo 450 ps to 590 ps late at the input and 400 ps to 450 ps late after a 220 MHz low-pass. The
walk limit of 250 ps can be met only if the later stages move large echoes earlier by 200 ps or
more, as finding R5 expects from band-limited stages that saturate.

## 4 Consequence for the budgets

The signed walk budget of the TIA and biquad is set by this study: +400 ps to +450 ps at 20 mA
after the biquad, to be offset by the limiting of the biquad input transconductor and of the later
stages. A clamp that is too hard at medium echoes is worse than one that is soft. A front end whose
input resistance rises once its output bottoms makes medium echoes early instead, so the transistor
TIA uses a small single feedback device that takes over where the loop saturates and a stacked pair
that clamps only the largest echoes.

## 5 Lower input resistance

The last table of `clamp_study.txt` repeats the 20 mA case with 300 ohm and 250 ohm of input
resistance. A lower input resistance damps the resonator more, so the small echo crosses later,
while the clamped echo crosses at nearly the same time, because the inductor current then builds
from the clamp level alone. The shift at the input falls from 591 ps to 543 ps and 495 ps at a
0.8 V clamp, and from 381 ps to 332 ps and 286 ps at 1.2 V. Even the lowest of these leaves the
later stages a large share of the walk to take back.

## 6 Both limits and a pull from the clamp

`pull_study.py` extends the set-up with both input limits and a pull, and prints
`pull_study.txt` (ideal elements in ngspice). The upper limit sits at vdd + 0.3 V and the lower one
at vss − 0.3 V, each a 2 ohm clamp, with the resting level and supply of each corner taken from the
`walk` runs of the second cut (0.53, 0.61, 0.54 and 0.53 V at 1.2, 1.08, 1.08 and 1.32 V for tt,
ss_cold, ss_hot and ff_cold). A copy of the upper clamp current charges 1 pF with a leak, so that
1 V is 1 pC. That charge, times a scale and saturated by a tanh, is subtracted at one of three
places:

| place | what is subtracted | model of the chain |
|---|---|---|
| input | volts at `in`, ahead of the low-pass | linear low-pass at 220 MHz, Q 0.7 |
| current | current sunk at `in` | as above |
| TIA output | volts at the biquad input, after the TIA clip | TIA gain 7, swing −0.6 V to +0.5 V, biquad limit 0.18 V ahead of the low-pass |

The TIA output place is the only one that a transistor circuit can reach without loading `in`, and
it is also the one that matches the second cut, whose TIA output clips at 20 mA and whose biquad
limits. Shifts are in ps after the 2 µA crossing.

The table below gives the settings at tt with 2.5 ns echoes (first part of `pull_study.txt`).

| setting | scale | leak | saturation | 6.32 mA | 11.2 mA | 20 mA | 50 mA | 200 mA | walk to 20 mA |
|---|---|---|---|---|---|---|---|---|---|
| no pull, input place | 0 | | | 3 | 184 | 474 | 905 | 1433 | 474 |
| input place | 0.04 V/pC | 3 ns | 0.4 V | 3 | 105 | 190 | 539 | 1095 | 190 |
| current sunk at `in` | 0.4 mA/pC | 3 ns | 2 mA | 3 | 117 | 346 | 820 | 1385 | 346 |
| no pull, TIA output | 0 | | | −51 | 130 | 428 | 864 | 1387 | 479 |
| TIA output, chosen | 0.1 V/pC | 4 ns | 0.40 V | −51 | 80 | 138 | 574 | 1111 | 189 |
| saturation 0.35 V | 0.1 V/pC | 4 ns | 0.35 V | −51 | 83 | 250 | 694 | 1225 | 301 |
| saturation 0.45 V | 0.1 V/pC | 4 ns | 0.45 V | −51 | 78 | −41 | 357 | 908 | 128 |
| half scale | 0.05 V/pC | 4 ns | 0.40 V | −51 | 112 | 237 | 570 | 1110 | 287 |
| double scale | 0.2 V/pC | 4 ns | 0.40 V | −51 | −24 | 126 | 576 | 1112 | 177 |
| leak 2.5 ns | 0.1 V/pC | 2.5 ns | 0.40 V | −51 | 92 | 150 | 573 | 1111 | 200 |
| no saturation | 0.1 V/pC | 4 ns | none | −51 | 65 | −1686 | −2502 | −3277 | 1752 |

A current sunk at `in` does little, because the resonator takes it up, so the pull is subtracted
after the TIA. There it acts by lowering the clipped biquad input below the biquad's limit in the
late part of the lobe, so that the biquad output leaves its limit earlier. Its effect is therefore
set mostly by the saturation level against the clipped swing of 0.5 V. At 0.8 of that swing
(0.40 V) 20 mA is 138 ps late, at 0.7 it is 250 ps late, and at 0.9 it is 41 ps early. The scale
matters less once it reaches about 0.1 V/pC, and the leak matters little between 2.5 and 4 ns.
Without saturation the pull drives the biquad input through zero inside the first lobe, and 20 mA,
50 mA and 200 mA cross 1.7 to 3.3 ns early. With it, 50 mA and 200 mA stay late and give one
crossing. The saturation must therefore lie below the clipped TIA swing at every corner with
margin, and the pull should act from the first clamped charge on, without a dead zone.

The table below gives the walk from 2 µA to 20 mA with the chosen setting and without the pull, for
each corner and echo width (second part of `pull_study.txt`).

| corner | FWHM (ns) | 20 mA, no pull | 20 mA, pull | walk, no pull | walk, pull |
|---|---|---|---|---|---|
| tt | 2.0 / 2.5 / 3.0 | 317 / 428 / 515 | 38 / 138 / 222 | 358 / 479 / 573 | 85 / 189 / 280 |
| ss_cold | 2.0 / 2.5 / 3.0 | 398 / 545 / 670 | 106 / 243 / 365 | 433 / 588 / 727 | 141 / 286 / 423 |
| ss_hot | 2.0 / 2.5 / 3.0 | 368 / 501 / 612 | 80 / 202 / 310 | 402 / 546 / 670 | 114 / 248 / 368 |
| ff_cold | 2.0 / 2.5 / 3.0 | 275 / 368 / 434 | 6 / 89 / 156 | 317 / 419 / 492 | 71 / 140 / 214 |

The pull cuts the 20 mA lateness after the biquad by 280 to 340 ps at every corner and width, and
the rest is left to the later stages, as in the transistor chain. The 3 ns echo stays late by
156 to 365 ps, because its clamped lobe is longer than the leak.

## 7 From the study to the transistors

The circuit in cells/tia.spice follows the study in place, saturation and leak. Three findings of
hand probes of the `walk` deck (schematic with the extracted biquad, tt) changed it. The current
that holds `in` flows mostly in the feedback devices and not in the vdd-following clamp: at 20 mA
the peaks are 9 mA in xmfs, 4 mA in the stacked pair and 1 mA in xmck, so the pull copies xmfs and
xmck. A pull device biased off at rest has a dead zone of one threshold, which left 6.32 mA and
11.2 mA unpulled while 20 mA was pulled 220 ps early, so the charge node rests on a replica of the
pull device's gate at 1 µA/µm. The leak is 2.6 ns and not 4 ns, because a longer pull left a tail
that moved a 10 µA echo 100 ns later by more than 100 ps at ss_hot. The record of each attempt is
doc/walk_attempts.md.
