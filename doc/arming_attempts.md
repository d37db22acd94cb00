# Arming attempts

The arming row (threshold, as an input peak current, between 4 and 7 times the input noise in each
of ten seeded mismatch samples) was not met before attempt 16, and its state after attempt 17 is
given at the end. The figures below are from the `arming` bench at
tt on the schematic (`signoff sim signoff/bazxing.toml arming --corner tt`), nominal and with the
ten samples.

| # | change | nominal | ten samples | kept |
|---|---|---|---|---|
| 0 | first cut, pair 28 to 26 fingers at L 0.3 | 2.29 | 2.00 to 3.93 | no |
| 1 | pair 33, then 32 to 26 fingers | 5.3 (estimated from 34 and 40) | 4.82 to 7.08 | no, the later couplings moved it |
| 2 | pair 27 to 26 behind the 70 MHz post-amplifier coupling and the 40 MHz arming couplings | 6.72 | 3.74 to 11.79 | yes |
| 3 | pair area four times larger (L 0.6, 53 to 52 fingers) | 6.14 | 0.98 to 11.79 | no |

Attempt 3 shows that the threshold pair's own offset is not the main source of the spread. The
cross-coupled load of the pair multiplies the mismatch of its PMOS devices, and the arming latch also
needs the timing comparator output high, so that comparator's offset (1.65 mV sigma at its input,
from its block bench) moves the threshold of small echoes as well. Both remain to be reduced.

## Second-lobe path

The path was rebuilt after the review of the first cut. It now has its own 120 MHz input coupling,
three resistor-load gain stages with a 150 MHz low-pass after the first, a 40 MHz coupling to an
unequal pair of 40 um and 80 um with diode loads and no positive feedback, and a five-transistor
stage into the CMOS stage. The pair sees the second lobe, and the timing comparator output reaches
both latches delayed by D. The figures below are `thr_over_noise` from the `arming` bench; "block"
marks runs of the arming path alone driven with the echo shape taken at the comparator input.

| # | change | run | threshold over noise | kept |
|---|---|---|---|---|
| 4 | second-lobe path on `vbn`, D about 2.0 ns | `arming`, tt, schematic | 7.76 | no, the decision came after the delayed edge |
| 5 | gain stages on the gm-tracking bias `vbg`, D about 2.5 ns | `arming`, schematic | 6.34 (tt), 8.27 (ss_cold), 10.5 (ss_hot) | yes |
| 6 | D about 3.0 ns | `arming`, ss_hot, schematic | 10.5, unchanged | no, the threshold was not set by the time of the decision |
| 7 | no low-pass, and a CMOS stage with a higher trip | block, four corners | static trip at the comparator input 3.4, 3.6, 5.2 and 2.1 mV, against 4.5, 4.9, 7.1 and 2.7 mV | no, the spread between corners stayed |
| 8 | D about 3.5 ns (xca and xcb 12 um) | `arming_late`, tt, ss_hot, ff_cold, schematic | threshold 506, 1122 and 240 nA, against 533, 1122 and 253 nA with D of 2.5 ns | no, the threshold is set by the trip and not by the time of the decision |
| 9 | equal pair of 60 um, and the reference gate lifted by a resistor from vdd through its 4 k bias, so that the trip follows vdd | `arming`, tt, ss_cold, ss_hot, ff_cold, schematic | 53 k: 6.93, 7.74, 7.88, 6.73. 75 k: 5.60, 6.60, 6.72, 5.16. 86 k: 5.04, 5.93, 6.04, 4.63 | yes |
| 9a | 9 at 86 k with ten seeds | `arming`, four corners, seeds 1 to 10, schematic | tt 3.69 to 5.62, ss_cold 4.36 to 6.98, ss_hot 4.67 to 6.99, ff_cold 3.39 to 5.17 (seed 4 under 4 at tt and ff_cold) | yes |
| 9b | 9 with resistor loads of 12 k on the pair | `arming`, ss_hot and ff_cold, schematic | 8.77 and 3.67 | no, the spread between corners came back |
| 9c | 9 with loads of 40/1 um and a second stage of 20/1 um at the same current | `arming`, four corners, schematic | 10.1, 11.9, 13.4, 9.2 | no, the slower decision doubled the threshold |
| 9d | 9 with the pair, its loads and the second stage at twice the width and current, and 92 k | `arming`, ss_hot and ff_cold, seeds 1 to 10, schematic | ss_hot 4.92 to 6.99, ff_cold 3.56 to 5.43 (one seed under 4) | no, `function` at ff_cold stopped on a too small time step at 168 ns |

The whole run with attempt 5, the extracted biquad and D of about 2.5 ns gives the table below
(`signoff run signoff/bazxing.toml` in .ci/run on a clean clone, ten seeds at each corner).

| corner | seeds, least to most | input noise (nA) |
|---|---|---|
| tt | 5.03 to 6.92 | 85.6 |
| ss_cold | 6.93 to 9.05 | 72.7 |
| ss_hot | 8.76 to 11.39 | 109.2 |
| ff_cold | 2.72 to 4.16 | 71.4 |

The whole run with attempt 9a gives the table below (`signoff run signoff/bazxing.toml` in
.ci/run on a clean clone of commit ade834a, ten seeds at each corner, schematic with the extracted
biquad).

| corner | seeds, least to most | seeds outside 4 to 7 | input noise (nA) |
|---|---|---|---|
| tt | 3.69 to 5.63 | 1 (seed 4) | 85.6 |
| ss_cold | 4.36 to 6.98 | 0 | 72.7 |
| ss_hot | 4.67 to 6.99 | 0 | 109.2 |
| ff_cold | 3.39 to 5.17 | 1 (seed 4) | 71.3 |

## Analysis

Within one corner the ten seeds of attempt 5 stayed within about 15 % of each other, so the pair's
trip was well clear of its offset (R14). The spread between corners was the problem. Block runs of
the arming path (attempt 7) showed that the trip of the unequal pair went with absolute temperature,
as planned, from 0.74 of its tt value at ff_cold to 1.31 at ss_hot, while the noise at the
comparator input moved only from 1.42 mV to 1.72 mV, because the chain gain is not flat (14.4 kohm
to 24.7 kohm, `ac`). That noise follows vdd instead. `arming_late` at the four corners (CI run of
commit ade834a, schematic with the extracted biquad) gives 1.71, 1.46, 1.57 and 1.77 mV at tt,
ss_cold, ss_hot and ff_cold, which is 1.42, 1.36, 1.45 and 1.34 mV per volt of supply, within 4 % of
their mean.

Attempt 8 tested whether the time of the decision sets the threshold. With D lengthened by 1 ns the
threshold fell by 5 % at tt and ff_cold and did not move at ss_hot. `arming_late` prints the window
of D (doc/tcomp.md section 4.1): on the smallest echo that arms, the decision comes within 0.2 ns of
the delayed edge at every corner in the CI run, but a longer D buys little, so the threshold is set
by the trip.

Attempt 9 therefore takes the trip from the supply. The pair is matched, and a resistor from vdd
drives a current through the 4 k bias resistor of the reference gate, so the trip is a resistor
ratio times vdd - vcm. The threshold over the noise then spans 4.6 to 6.0 at the four corners,
against 3.5 to 10.3 before. The ten seeds at one corner still spread by about ±20 % (one sigma near
10 %). Doubling the width and current of the pair, its loads and the second stage (attempt 9d) left
that spread as it was, so it does not come from the threshold pair. Seed 4 is the lowest at every
corner and in every variant. With a spread of 1.31 between corners and ±20 % over the seeds, the 4
to 7 window (1.75 to 1) cannot hold every seed at every corner, and the row stays in signoff/pending
with the figures of the whole run.

## Contribution table and the split of the spread

The ten-seed spread of the threshold was split between the blocks at tt (doc/arming_spread). Two
sources make it up. The offset of the arming comparator behind the threshold pair, mostly its 5T
second stage, was 2.0 mV σ against a static trip of 22 mV (9.1 %), and acomp alone gave 9.5 % in
the bisection. The gain from the input to the pair spread by 5.6 % with the bias cell alone,
because the one diode xmg6 (10/0.5 um) sets every vbg tail, three in acomp and two in the
post-amplifier. The other blocks gave 0.4 % to 0.7 % each, and tcomp 0.8 % in the bisection. The
attempts below act on those two sources and on the window of D. Unless stated, figures are from
the schematic with the extracted biquad and the seven-step bisection of commit dd9f306, and the
threshold over noise of an `arming_late` run is its threshold over the input noise of the `ac`
figures of the CI run of 7c99192 (85.6, 72.7, 109.2 and 71.3 nA at tt, ss_cold, ss_hot and
ff_cold), which these changes do not touch.

| # | change | run | result | kept |
|---|---|---|---|---|
| 10 | fourth gain stage, DC-coupled, static trip 47 mV (xrpt 26 k), second stage 40/0.5 and 20/0.5 um, trip resistors 1 um wide | `offset.py` tt, 12 seeds; `arming_late` tt | comparator offset 1.56 mV σ, 3.3 % of the trip; 405 nA (4.74), decision 0.08 ns after D | no, the decision still raced D |
| 11 | 10 with xca and xcb 11 um, and xmg6 eight units wide (80/0.5 um, 750 uA from xmg5 640/1 um) | `arming_late` tt | 356 nA (4.16), D 3.11 ns, decision 0.21 ns before D | no, under 0.3 ns |
| 12 | 11 with xca and xcb 13 um and xrpt 15 k | `arming_late`, four corners | 5.66, 6.25, 6.04, 5.50 at tt, ss_cold, ss_hot, ff_cold; decision 1.01, 1.07, 1.12 and 0.78 ns before D | no, the seeds below |
| 13 | 12 with xrpt 17 k, ten seeds | `arming` tt and ff_cold, stopped after three and four seeds | tt 5.47, 5.43, 6.26; ff_cold 5.26, 5.40, 7.17, 4.57 | no, four DC-coupled stages carried the first stage's offset, times 24, into the last and compressed its gain by seed |
| 14 | 13 with stage 3 behind a 1 pF coupling (10 k to the mid-point of the stage 2 outputs) | `arming_late` ss_cold, ff_cold | 7.59, 7.14 | no, the coupling and its taps cost about 22 % of the gain to the pair |
| 15 | 14 with the coupling at 2.5 pF and 4 k, xrpt 21 k | `arming_late` ss_cold, ff_cold | 7.00, 6.07 | no, above 5.8 at ss_cold |
| 16 | 15 with xrpt 29 k (static trip 43 mV), commit d4893da | `arming` tt and ff_cold with ten seeds; `arming_late`, `function`, `noise_edges` | seeds at tt 4.54 to 5.57 (σ 5.4 %), at ff_cold 4.33 to 5.42 (σ 5.9 %), seed 4 lowest at both; nominal 5.14, 5.86, 5.76, 4.91 at tt, ss_cold, ss_hot, ff_cold; decision 1.07, 1.01, 1.12 and 0.82 ns before D; `function` met at tt and ff_cold; `noise_edges` 2 early edges at tt, 0 at ff_cold | no, `noise_edges` missed at tt |
| 17 | 16 with xca and xcb back to 11 um, commit 6a649be | `arming_late` four corners; `function`, `noise_edges` tt and ff_cold | 5.14, 5.95, 5.76, 4.91 at tt, ss_cold, ss_hot, ff_cold; decision 0.32, 0.25, 0.36 and 0.20 ns before D; `function` met; `noise_edges` no early or late edge at tt and ff_cold (2 missing at tt) | yes, short of 0.3 ns at ss_cold and ff_cold |

Attempt 16 met the arming row at tt and ff_cold with every seed inside 4.3 to 6.7, but the
longer D let a noise toggle of the timing comparator before the crossing set the output latch
after an early arming decision. In `noise_edges` at tt the echo of twice the nominal threshold gave
edges 2.04 ns and 1.51 ns early (seeds 3 and 8), because D exceeded that echo's decision (2.01 ns
after the crossing in `arming_late`) by 1.85 ns. The window of D at tt is therefore bounded on both
sides: D must come 0.3 ns after the decision at 1.05 times the threshold (2.79 ns) and no more than
about 1 ns after the decision at twice the threshold (2.01 ns), which leaves no common value. A
faster arming decision, or one that depends less on the echo size, is needed before both hold.

## State after attempt 17

The cells of attempt 17 give the figures below (schematic with the extracted biquad). The
threshold over noise of the nominal is the `arming_late` threshold over the input noise of the CI
run of 7c99192. The seeds at tt and ff_cold are the ten-seed `arming` runs of attempt 16, whose
threshold `arming_late` found unchanged at those corners, and those at ss_cold are a ten-seed
`arming` run of commit 4f93aba (cells as in 6a649be).

| corner | nominal | ten seeds | D after the decision (ns) | false arming (per µs) | ideal-filter bound (per µs) |
|---|---|---|---|---|---|
| tt | 5.14 | 4.54 to 5.57 | 0.32 | 7.46 | 9.11 |
| ss_cold | 5.95 | 5.10 to 6.67 | 0.25 | 1.63 | 0.78 |
| ss_hot | 5.76 | not run | 0.36 | 1.72 | 1.30 |
| ff_cold | 4.91 | 4.33 to 5.42 | 0.20 | 16.6 | 17.3 |

The arming row holds with every seed inside 4.3 to 6.7 at tt, ss_cold and ff_cold, with seed 5 at
ss_cold 0.03 under the upper bound. Seeds at ss_hot were not run. The nominal at ff_cold (4.91) lies under the target of 5.0 and that at
ss_cold (5.95) over 5.8, because the corners span 1.21 to 1, against 1.16 for the nominal window. The threshold's σ from all
sources is 5.4 % at tt, 7.1 % at ss_cold and 5.9 % at ff_cold, against the budget of 4 %, and it comes from the
common offset of the vbg bias (doc/arming_spread). The decision comes at least 0.3 ns before D at tt and ss_hot only.
`function` holds at tt and ff_cold, and `noise_edges` gives no early edge at tt or ff_cold.
`false_arming` stays unmet at every corner.

## Trip after the walk pull

The post-amplifier high-pass moved from 70 MHz to 17 MHz for the walk (doc/walk_attempts.md, A16
to A22), and the biquad netlist merged by m carries 11 % less peak transimpedance. Together they
lowered the threshold over the noise to 3.87, 4.52, 4.46 and 3.60 at tt, ss_cold, ss_hot and
ff_cold on the cells of attempt 17 (`arming_late` and `ac` at each corner, merged design), so the
trip was raised. The runs are `signoff sim` of one bench at one corner, schematic with the extracted
biquad, and the ratio is the `arming_late` threshold over the `ac` input noise of the same cells.

| attempt | change | threshold over noise, tt / ss_cold / ss_hot / ff_cold | decision before D (ns) | kept |
|---|---|---|---|---|
| 18 | xrpt 21 k | 4.70 / 5.40 / 5.24 / 4.44 | 0.23 / 0.19 / 0.28 / 0.14 | no, ff_cold near 4 |
| 19 | xrpt 19 k, comparator stages 3 and 4 at 8 MHz | not run / 5.58 / 5.50 / 4.74 | not run / 0.10 / 0.28 / 0.13 | no, ff_cold under 4.8 |
| 20 | xrpt 18 k, comparator stages 3 and 4 at 6 MHz, commit 15d9d8c | 5.02 / 5.77 / 5.59 / 4.82 | 0.18 / 0.20 / 0.30 / 0.13 | yes |

The seeded `arming` bench now bisects in six runs over 200 nA to 1.6 uA (1.6 % steps), one run less
than attempts 10 to 17, so that ten seeds at four corners stay within the CI budget. `arming_late`
keeps seven. On attempt 20 the false-arming estimate is 2.84, 0.61, 0.56 and 6.56 per us against
ideal-filter bounds of 4.31, 0.45, 0.52 and 7.66 per us.
