# Small end of the walk

## 1 Design

The 2 uA and 20 uA echoes are linear through the TIA and the biquad, so their crossings differ only
where a stage begins to limit. A limiting stage passes a large echo with a shorter delay than a
small one, because it switches its whole tail current at the zero crossing instead of following the
slope. The buffer after the last stage must also be driven well past its own input range before
`bo` reaches the inverter threshold, and a small echo's slope takes longer to do that.

The timing comparator now has six limiting stages ahead of the buffer. Stages 5 and 6 are copies of
stage 4 (30 um at 0.2 um, 750 uA, 0.85 kohm loads) and take the outputs of the stage ahead at their
gates without a coupling, so the buffer keeps the common mode that stage 4 gave it. They raise the
gain at 225 MHz from 50 to 432 at tt and from 94 to 1076 at ss_cold (`tcomp_ac`, schematic), so a
2 uA echo reaches the buffer with a limited edge. They draw 1.45 mA more at tt (`tcomp_ac`) and add
about 85 ps to the delay of every level.

## 2 Share bench

The `share` bench (benches/share/share.py, in benches/blocks.toml) runs the whole channel for 2, 20,
200 and 632 uA and keeps the biquad output of each echo. It then runs the post-amplifier, the timing
comparator and the arming comparator alone, driven by that recorded output, with the bias block and
output loads of the channel. The first zero crossing after the first lobe is taken at the biquad
output, at each pair of the post-amplifier and of the comparator, at `tfast` and at `tout`, and each
block's share is the change of the 2 uA delay against the other echo across it. The block runs agree
with the channel within 2 ps in every such difference and within 5.5 ps in every crossing.

A block change is judged on the recorded echoes by setting SHARE_SHAPES to an earlier run folder of
the same corner. `-D tcomp=FILE` runs another comparator, so the tables of 519a244 come from
`git show 519a244:cells/tcomp.spice`. The tables over corners are printed by `python3
benches/share/share.py summary CORNER=RUN...`.

## 3 Share before the change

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
at tt, ss_hot and ff_cold (58, 82 and 44 ps), and spread over stages 2 to 4, the buffer, and D with its latches
at ss_cold. Against 632 uA the post-amplifier adds about 100 ps at every corner but ff_cold, because
its high-pass pulls the limited 632 uA echo early (section 4 of the plan). That term belongs to the
large end and is not changed here.

## 4 Share after the change

The table below gives the same figures for the six-stage comparator (block runs of `share` on the
cells of ba841ab, schematic with the extracted biquad).

| block | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| biquad output | -2 | -4 | -2 | -4 |
| post-amplifier | +1 | +2 | +1 | +1 |
| comparator stages 1 and 2 | +3 | +15 | +3 | +3 |
| comparator stages 3 to 6 | +46 | +47 | +47 | +41 |
| buffer and inverters | +3 | +3 | +11 | +2 |
| delay D and latches | +12 | +14 | +13 | +10 |
| 2 uA after it at tout | 63 | 77 | 73 | 53 |

Against 632 uA the six-stage comparator gives the figures below.

| block | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| biquad output | -79 | -19 | -88 | -51 |
| post-amplifier | +95 | +104 | +116 | +50 |
| comparator stages 1 and 2 | -10 | +10 | -1 | -26 |
| comparator stages 3 to 6 | +55 | +53 | +65 | +49 |
| buffer and inverters | +2 | +1 | +11 | -2 |
| delay D and latches | +3 | +6 | +5 | +2 |
| 2 uA after it at tout | 67 | 154 | 108 | 22 |

The buffer's share is now 2 to 11 ps. What is left lies in stages 3 to 6 (41 to 47 ps), mostly in
stages 4 and 5, where the 20 uA echo already limits and the 2 uA echo does not yet. At ss_cold the
sum over the comparator is unchanged, because there the time constant of each stage sets the
lateness, and the 17 ps that the buffer gave back were taken by stages 3 to 6. Further cuts need
more gain-bandwidth in stages 3 to 5, which shorter devices would give but the tail room at ss_cold
does not allow (doc/walk_attempts.md, A15). D and its latches add 10 to 14 ps, and the
post-amplifier still adds 50 to 116 ps against 632 uA.

## 5 Channel walk

The walk bench gives the delays below, at each corner before (519a244) and after the change
(ba841ab), schematic with the extracted biquad. Delays of 2 uA are given in ps after the earliest
of the nine levels, after 20 uA and after 200 uA.

| corner | cell | 2 uA after the earliest (ps) | earliest level | 2 uA after 20 uA (ps) | 2 uA after 200 uA (ps) | walk (ps) |
|---|---|---|---|---|---|---|
| tt | 519a244, four stages | 90 | 632 uA | 88 | 78 | 248 |
| tt | ba841ab, six stages | 67 | 632 uA | 62 | 55 | 249 |
| ss_cold | 519a244, four stages | 153 | 632 uA | 74 | 84 | 247 |
| ss_cold | ba841ab, six stages | 155 | 632 uA | 76 | 86 | 249 |
| ss_hot | 519a244, four stages | 128 | 632 uA | 97 | 100 | 256 |
| ss_hot | ba841ab, six stages | 107 | 632 uA | 72 | 79 | 257 |
| ff_cold | 519a244, four stages | 90 | 20 mA | 74 | 46 | 163 |
| ff_cold | ba841ab, six stages | 68 | 20 mA | 53 | 26 | 162 |

The 2 uA echo is at most 60 ps after the earliest level at no corner. At the slow corners the
earliest level is 632 uA, pulled early by the post-amplifier's high-pass, so the figure there
follows the large end. The walk itself is unchanged within 2 ps, because every level but the small
end moves by the same 80 to 90 ps. It stays over the 250 ps limit at ss_hot (257 ps, 256 ps before).

## 6 Other checks

The change was checked by the runs below, on the cells of ba841ab (schematic, with the extracted
biquad in the channel benches). The `ac` bench does not pass through the comparator, so its figures
are those that the channel gave before the change.

| check | run | figure | limit |
|---|---|---|---|
| `function` | `signoff sim signoff/bazxing.toml function`, tt | 0 edge errors | 0 |
| `echo` | `signoff sim signoff/bazxing.toml echo`, ss_hot | 46.7 ps shift of the second echo | at most 100 ps |
| `ac` | `signoff sim signoff/bazxing.toml ac`, tt | 91.2 nA input noise, 286.8 MHz upper corner | at most 130 nA, 200 to 350 MHz |
| `power` | `signoff sim signoff/bazxing.toml power`, tt | 19.2 mW | at most 25 mW |
| `tcomp_offset` | `signoff sim benches/blocks.toml tcomp_offset --samples 10`, tt | 0.168 mV σ | about 0.25 mV σ |
| `tcomp_offset` | same, ss_cold | 0.144 mV σ over nine seeds, seed 4 found no operating point | about 0.25 mV σ, every seed |
| `tcomp_offset` | same, ss_hot | 0.196 mV σ | about 0.25 mV σ |
| `tcomp_offset` | same, ff_cold | 0.158 mV σ | about 0.25 mV σ |
| `tcomp_ac` | `signoff sim benches/blocks.toml tcomp_ac`, ss_cold | least V_DS − V_DSAT 53.8 mV (stage 4 tail), 54.9 and 54.7 mV for the tails of stages 5 and 6 | at least 50 mV |

At ss_cold seed 4 of `tcomp_offset` stopped at the operating point (gmin and source stepping and the
transient start all failed, every node NaN), which seeds 1 to 4 of 519a244 did not. A `.nodeset` of
the bias moved the failure to seed 2, and more gmin and source steps made all four seeds fail, so the
check stands failed. The walk with seeds (`make walk-mismatch`) was not run on this cell and may meet
the same start.
