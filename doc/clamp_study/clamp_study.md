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
