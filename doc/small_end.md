# Small end of the walk

## 1 Design

The 2 uA and 20 uA echoes are linear through the TIA and the biquad, so their crossings differ only
where a stage begins to limit. A limiting stage passes a large echo with a shorter delay than a
small one, because it switches its whole tail current at the zero crossing instead of following the
slope. The buffer after the last stage must also be driven well past its own input range before
`bo` reaches the inverter threshold, and a small echo's slope takes longer to do that.

A comparator with six limiting stages ahead of the buffer (55ba5b7) cuts the small end at every
corner. Its stages 5 and 6 are copies of stage 4 (30 um at 0.2 um, 750 uA, 0.85 kohm loads), each
behind a coupling like that of stage 4 (0.72 pF, 55 kohm to the mid-point of the outputs ahead, 4
MHz), so the buffer keeps the common mode that stage 4 gave it. They raise the gain at 225 MHz from
50 to 311 at tt and from 94 to 780 at ss_cold (`tcomp_ac`, schematic), so a 2 uA echo reaches the
buffer with a limited edge. They draw 1.45 mA more at tt (`tcomp_ac`) and add about 80 ps to the
delay of every level but the smallest.

The cell keeps four stages for now. With six, seed 9 of `tcomp_offset` at ss_cold found no
operating point (gmin stepping, source stepping and the transient start failed, every node NaN),
while all ten seeds of the four-stage cell started in the same bench. The `arming` row draws ten
seeds at ss_cold on the whole channel, where only seeds 1 to 3 were tried. Without the couplings
ahead of stages 5 and 6 the same failure hit more seeds (doc/walk_attempts.md, A25).

## 2 Share bench

The `share` bench (benches/share/share.py, in benches/blocks.toml) runs the whole channel for 2, 20,
200 and 632 uA and keeps the biquad output of each echo. It then runs the post-amplifier, the timing
comparator and the arming comparator alone, driven by that recorded output, with the bias block and
output loads of the channel. The first zero crossing after the first lobe is taken at the biquad
output, at each pair of the post-amplifier and of the comparator, at `tfast` and at `tout`, and each
block's share is the change of the 2 uA delay against the other echo across it. The block runs agree
with the channel within 2 ps in every such difference and within 5.5 ps in every crossing.

A block change is judged on the recorded echoes by setting SHARE_SHAPES to an earlier run folder of
the same corner, which is valid while the change leaves the biquad and its load alone. `-D
tcomp=FILE` runs another comparator, so the runs of 519a244 take `git show
519a244:cells/tcomp.spice`. The tables over corners are printed by `python3 benches/share/share.py
summary CORNER=RUN...`.

## 3 Share with four stages

The table below gives the ps that each block adds to the 2 uA delay against 20 uA, and the 2 uA
delay after 20 uA at `tout`, for the four-stage comparator of 519a244 (block runs of `share`,
schematic with the extracted biquad).

| block | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| biquad output | -1 | -2 | -1 | 0 |
| post-amplifier | +0 | +2 | +1 | +0 |
| comparator stages 1 and 2 | +3 | +14 | +3 | +2 |
| comparator stages 3 to 4 | +19 | +24 | +25 | +15 |
| buffer and inverters | +58 | +20 | +82 | +44 |
| delay D and latches | +9 | +17 | -12 | +14 |
| 2 uA after it at tout | 88 | 75 | 97 | 75 |

The same against 632 uA, the earliest level at tt, ss_cold and ss_hot, is given below.

| block | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| biquad output | -77 | -16 | -88 | -46 |
| post-amplifier | +95 | +103 | +116 | +49 |
| comparator stages 1 and 2 | -10 | +9 | -1 | -26 |
| comparator stages 3 to 4 | +23 | +26 | +33 | +16 |
| buffer and inverters | +60 | +21 | +88 | +45 |
| delay D and latches | +1 | +10 | -20 | +6 |
| 2 uA after it at tout | 91 | 153 | 129 | 43 |

Against 20 uA the post-amplifier adds nothing. The lateness arises in the comparator: in the buffer
at tt, ss_hot and ff_cold (58, 82 and 44 ps), and spread over stages 2 to 4, the buffer, and D with
its latches at ss_cold. Against 632 uA the post-amplifier adds about 100 ps at every corner but
ff_cold, because its high-pass pulls the limited 632 uA echo early. That term belongs to the large
end and is not changed here.

## 4 Share with six stages

The table below gives the same figures for the six-stage comparator of 55ba5b7, on the biquad
outputs recorded in the runs of section 3 (block runs of `share`, schematic with the extracted
biquad).

| block | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| biquad output | -1 | -2 | -1 | 0 |
| post-amplifier | +0 | +1 | +1 | +0 |
| comparator stages 1 and 2 | +3 | +15 | +3 | +2 |
| comparator stages 3 to 6 | +22 | +35 | +26 | +16 |
| buffer and inverters | +6 | +3 | +18 | +3 |
| delay D and latches | +13 | +15 | +14 | +12 |
| 2 uA after it at tout | 43 | 67 | 59 | 34 |

Against 632 uA the six-stage comparator gives the figures below.

| block | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| biquad output | -77 | -16 | -88 | -46 |
| post-amplifier | +95 | +103 | +116 | +49 |
| comparator stages 1 and 2 | -10 | +9 | -1 | -26 |
| comparator stages 3 to 6 | +30 | +41 | +39 | +23 |
| buffer and inverters | +5 | +2 | +18 | +1 |
| delay D and latches | +5 | +8 | +6 | +4 |
| 2 uA after it at tout | 48 | 147 | 91 | 4 |

The buffer's share falls from 44 to 82 ps to 3 to 18 ps at tt, ss_hot and ff_cold, and stages 3 to
6 add 16 to 26 ps there, about what stages 3 and 4 added before. At ss_cold the buffer gave back 17
ps and stages 3 to 6 took 11 ps more, because there the time constant of each stage sets the
lateness, so the sum fell by 8 ps only. More gain-bandwidth in stages 3 to 5 would cut it further,
but shorter devices lose their tail room at ss_cold (doc/walk_attempts.md, A26). D and its latches
now add 12 to 15 ps, the next term at tt. Against 632 uA the post-amplifier still adds 49 to 116
ps.

## 5 Channel walk

The walk bench gives the delays below, at each corner with four stages (519a244) and with six
(55ba5b7), schematic with the extracted biquad. The runs of 519a244 at ss_cold and ff_cold were
taken through benches/blocks.toml with `-D tcomp`, the others through signoff/bazxing.toml. Delays of 2 uA are given in ps after the earliest
of the nine levels, after 20 uA and after 200 uA.

| corner | cell | 2 uA after the earliest (ps) | earliest level | 2 uA after 20 uA (ps) | 2 uA after 200 uA (ps) | walk (ps) |
|---|---|---|---|---|---|---|
| tt | 519a244, four stages | 90 | 632 uA | 88 | 78 | 248 |
| tt | 55ba5b7, six stages | 46 | 632 uA | 42 | 34 | 244 |
| ss_cold | 519a244, four stages | 153 | 632 uA | 74 | 84 | 247 |
| ss_cold | 55ba5b7, six stages | 146 | 632 uA | 66 | 76 | 245 |
| ss_hot | 519a244, four stages | 128 | 632 uA | 97 | 100 | 256 |
| ss_hot | 55ba5b7, six stages | 89 | 632 uA | 58 | 60 | 251 |
| ff_cold | 519a244, four stages | 90 | 20 mA | 74 | 46 | 163 |
| ff_cold | 55ba5b7, six stages | 62 | 20 mA | 32 | 5 | 172 |

The 2 uA echo is 46 ps after the earliest level at tt, within the 60 ps aimed at, and 62 to 146 ps
after it at the other corners. At the slow corners the earliest level is 632 uA, which the
post-amplifier's high-pass pulls early, so the figure there follows the large end. Against 20 uA
the 2 uA echo is 32 to 66 ps late. The walk is 244, 245, 251 and 172 ps with six stages, against 248, 247, 256 and
163 ps with four, so it stays over the 250 ps limit at ss_hot either way.

## 6 Other checks

The six-stage comparator was checked by the runs below, on the cells of 55ba5b7 (schematic, with the extracted
biquad in the channel benches). The `ac` bench does not pass through the comparator and was run on
ba841ab, which differs from 55ba5b7 in the comparator alone. `tcomp_ac` gives the operating point of
the gain devices and the buffer only, and the rest of the cell is unchanged.

| check | run | figure | limit |
|---|---|---|---|
| `function` | `signoff sim signoff/bazxing.toml function`, tt | 0 edge errors | 0 |
| `echo` | `signoff sim signoff/bazxing.toml echo`, ss_hot | 50.0 ps shift of the second echo | at most 100 ps |
| `power` | `signoff sim signoff/bazxing.toml power`, tt | 19.2 mW | at most 25 mW |
| `ac` | `signoff sim signoff/bazxing.toml ac`, tt, on ba841ab | 91.2 nA input noise, 286.8 MHz upper corner | at most 130 nA, 200 to 350 MHz |
| `tcomp_offset` | `signoff sim benches/blocks.toml tcomp_offset --samples 10`, tt | 0.091 mV σ | about 0.25 mV σ |
| `tcomp_offset` | same, ss_cold | 0.092 mV σ over nine seeds, seed 9 found no operating point | about 0.25 mV σ, every seed |
| `tcomp_offset` | same, ss_hot | 0.087 mV σ | about 0.25 mV σ |
| `tcomp_offset` | same, ff_cold | 0.098 mV σ | about 0.25 mV σ |
| `tcomp_ac` | `signoff sim benches/blocks.toml tcomp_ac`, ss_cold | least V_DS − V_DSAT of the gain devices 53.8 mV (stage 4 tail), 54.9 and 54.7 mV for the tails of stages 5 and 6 | at least 50 mV |
| `arming` | `signoff sim benches/blocks.toml arming --samples 3`, ss_cold | seeds 1 to 3 find their operating point, run stopped before its figures | |

The offset is about half that of the four-stage cell (0.182, 0.127, 0.203 and 0.175 mV in
doc/tcomp.md), because the offset of the last coupled stage and the buffer is divided by the gain of
five stages instead of three. The failed start at ss_cold seed 9 makes the `tcomp_offset` check fail
there, and it is the reason why the cell was not changed.
