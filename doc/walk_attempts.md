# Walk attempts

The walk row (at most 250 ps peak to peak from 2 uA to 20 mA) is not met yet. Each attempt below
was one idea, tried with at most 15 runs of the `walk` bench, on the schematic with estimated wire
loads. Delays are in ps from the echo peak to the `tout` edge, for 2 uA, 6.32 uA, 20 uA, 63.2 uA,
200 uA, 632 uA, 2 mA, 6.32 mA and 20 mA. "signoff" marks a run of `signoff sim signoff/bazxing.toml
walk`, and "deck" a run of the same deck by hand with only the cells changed.

## 1 Starting point

The first cut gave 664 ps at tt (signoff). The TIA output alone already crossed 497 ps late at
20 mA (`frontend` bench), as the clamp study predicts for a clamp about 0.8 V above the input's DC
level, and the biquad added about 110 ps.

| run | corner | walk (ps) | delays (ps) |
|---|---|---|---|
| first cut, signoff | tt | 664 | 3184 3148 3139 3158 3211 3243 3298 3497 3803 |
| first cut, signoff | ss_cold | 536 | 3571 3537 3542 3590 3617 3595 3603 3751 4073 |

## 2 Attempts

| # | change and reason | run, corner | walk (ps) | kept |
|---|---|---|---|---|
| A1 | 45 MHz high-pass at the post-amplifier input, which takes charge off the wide lobes that a clipped TIA output leaves after the biquad | signoff, tt | 385 | yes, at 70 MHz |
| A2 | A1 with an input clamp that follows vdd (PMOS with its gate on the load reference), then at 70 MHz, then with a weak-inversion PMOS reference and the stacked pair at 150 um | deck, tt / ss_cold | 417, 391, 325 / 379 | no |
| A3 | second-order high-pass, two RC sections at 35 MHz | deck, tt / ss_cold / ff_cold | 246 / 349 / 573 | no, the 20 mA echo crosses on the droop of its plateau at ff_cold |
| A4 | biquad gm2 tail 405 to 540 uA, so gm2 no longer compresses and a limited echo keeps its early crossing | deck, tt | 305 | yes |
| A5 | active input clamp that follows vdd (a PMOS sense into 2.5 kohm driving an NMOS sink), stacked pair 100 um, single feedback device 10 to 14 um | signoff, tt | 287 | yes |
| A6 | comparator coupling corners at 4, 8, 23 and 32 MHz | deck, tt / ff_cold | 195 to 314 / 159 to 594 | no, the large echo crosses on a coupled droop that moves with the passive corner |
| A7 | A5 with a resistor across each post-amplifier coupling capacitor (DC gain 0.25) | signoff, tt | 397 | no |

A5 was taken with the biquad input coupling at 3.3 MHz. With the 10 MHz coupling that the second-echo
recovery needs (design failure note 21), the same cells give the walk below.

| run | corner | walk (ps) | delays (ps) |
|---|---|---|---|
| A5 with 10 MHz coupling, signoff | tt | 304 | 2695 2648 2623 2613 2624 2629 2660 2752 2917 |

The noise work then widened the post-amplifier's first pair and enlarged the couplings, and the
biquad coupling went to 20 MHz (design failure note 26). The whole `signoff run` on those cells gives
the walk below.

| run | corner | walk (ps) | delays (ps) |
|---|---|---|---|
| signoff run | tt | 278 | 2634 2584 2557 2544 2550 2545 2595 2687 2822 |
| signoff run | ss_cold | 240 | |
| signoff run | ss_hot | 268 | |
| signoff run | ff_cold | 170 | |

## 3 Where it stands

The row is met at ss_cold and ff_cold and missed by 28 ps at tt and 18 ps at ss_hot. The front end makes the 20 mA echo about 0.5 ns late, because its input may not swing more than
0.8 V to 0.9 V above its DC level. The later stages now pull large echoes back by about 0.2 ns, but
not by enough. First-order couplings are safe over the passive corners. Steeper high-pass
shaping reaches the limit at tt but moves by hundreds of picoseconds at ff_cold, so it was not
kept. The row stays in signoff/pending with its best figure.

## 4 Second cut

No attempt at `in` was made in this cut, so the cause of section 3 stands. The walk moved with the
other changes, as the table below shows: the comparator couplings (4 MHz ahead of stages 3 and 4),
the post-amplifier on the gm-tracking bias with narrow pairs and 100 um followers, the delay D, and
the biquad drawn, extracted and with its capacitors refitted.

| run | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| first cut, whole `signoff run`, schematic | 278 | 240 | 268 | 170 |
| post-amplifier on `vbg`, `walk` bench, schematic | 271 | 230 | 267 | 162 |
| comparator couplings and D, `walk` bench, schematic | 277 | 238 | 259 | 231 |
| drawn biquad extracted, second-lobe arming, whole `signoff run` in .ci/run | 256 | 248 | 262 | 234 |

Couplings of 16 MHz inside the comparator made 20 mA cross 400 ps early at ff_cold (399 ps of walk),
which is why they sit at 4 MHz (design failure note 33). The front end alone still spreads its
crossing by 500 ps to 630 ps from 2 uA to 20 mA (`frontend`, whole run), so the walk still rests on
the post-amplifier's high-pass, as R17 found.
