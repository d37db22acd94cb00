# Arming attempts

The arming row (threshold, as an input peak current, between 4 and 7 times the input noise in each
of ten seeded mismatch samples) is not met yet. The figures below are from the `arming` bench at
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

The whole run with attempt 5, the extracted biquad and D of about 2.5 ns gives the table below
(`signoff run signoff/bazxing.toml` in .ci/run on a clean clone, ten seeds at each corner).

| corner | seeds, least to most | input noise (nA) |
|---|---|---|
| tt | 5.03 to 6.92 | 85.6 |
| ss_cold | 6.93 to 9.05 | 72.7 |
| ss_hot | 8.76 to 11.39 | 109.2 |
| ff_cold | 2.72 to 4.16 | 71.4 |

## Analysis

Within one corner the ten seeds stay within about 15 % of each other, so the pair's trip is well
clear of its offset (R14). The spread between corners is the problem. Block runs of the arming path
(attempt 7) show two causes. Its gain at 250 MHz runs from 5.5 at ss_cold to 9.2 at ff_cold,
because the 150 MHz low-pass follows the passive corner and gm R tracks only roughly at L 0.3. The
trip of the unequal pair goes with absolute temperature, as planned, from 0.74 of its tt value at
ff_cold to 1.31 at ss_hot. That plan assumed a chain gain flat within 15 %, so that the noise at the
comparator input would go with temperature as well. The chain gain is not flat (14.4 kohm to 24.7
kohm, `ac`), because the biquad stays on a fixed current, and the noise at the comparator input
moves only from 1.42 mV to 1.72 mV over the corners. A trip that is constant at the comparator
input would follow it within about 10 %. Two ways remain: a biquad whose gain holds over the
corners (both its tails and its PMOS loads on gm-tracking currents), so that the PTAT trip follows
the noise, or a trip that does not move with temperature. The row stays in signoff/pending.
