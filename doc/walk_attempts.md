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

## 5 Attempts at the input

The 20 mA echo is late at `in` itself, before any gain stage. In the TIA run alone (schematic, bench
network, TIA loaded by 0.3 pF, tt, hand run) the input returns through its resting level 953 ps
after the peak for 2 uA and 1540 ps after it for 20 mA, and the TIA output follows 150 ps to 220 ps
later. Four attempts were made at `in`, each judged by the `walk` deck with only the named cells
changed ("deck"), on the schematic with the extracted biquad. Delays are in ps after the echo peak,
for the nine levels from 2 uA to 20 mA.

| # | change and reason | corner | walk (ps) | delays (ps) |
|---|---|---|---|---|
| A8 | stacked clamp pair at `in` removed, so that `in` swings up to the vdd clamp and the inductor current builds faster | tt | 244 | 5031 4972 4947 4948 4955 4955 5002 5077 5192 |
| A8 | | ss_hot | 261 | 6038 5981 5944 5937 5939 5917 5940 5984 6178 |
| A9 | A8 with the input device at L 0.18 um (200 um wide, dummy alike), which lowers `in` from 0.53 V to 0.47 V at tt and raises the loop gain, so the input resistance falls | tt | 201 | 5100 5041 5018 5020 5028 4982 4977 5067 5177 |
| A9 | | ss_cold | 286 | 5932 5890 5861 5857 5843 5738 5715 5804 6000 |
| A9 | | ss_hot | 256 | 6108 6051 6015 6007 6008 5943 5920 5983 6175 |
| A9 | | ff_cold | 259 | 4300 4246 4234 4242 4267 4240 4246 4317 4057 |
| A10 | A9 with the comparator's first two couplings at 8 MHz instead of 16 MHz, to take back the pull that made 20 mA early at ff_cold | tt | 248 | 5182 5125 5103 5094 5086 5036 5038 5141 5283 |
| A10 | | ss_hot | 283 | 6184 6127 6091 6077 6063 5996 5980 6053 6262 |
| A10 | | ff_cold | 196 | 4389 4339 4325 4322 4325 4296 4312 4423 4492 |
| A11 | A9 with the post-amplifier high-pass at 55 MHz instead of 70 MHz | tt | 234 | 5141 5083 5064 5067 5076 5028 5028 5127 5262 |
| A11 | | ss_cold | 314 | 5973 5932 5905 5903 5889 5784 5764 5861 6078 |
| A11 | | ss_hot | 274 | 6150 6092 6058 6052 6056 5994 5977 6047 6251 |
| A11 | | ff_cold | 139 | 4341 4290 4280 4290 4315 4285 4297 4401 4419 |

A8 also let `in` reach 0.315 V above vdd at ss_hot, over the 0.3 V of the `input_clamp` row. A9 cut
the crossing spread at the biquad output (`frontend`, schematic with the extracted biquad) to 513,
455, 553 and 477 ps at tt, ss_cold, ss_hot and ff_cold, against 616 ps at tt before. A resistor of
300 ohm to 500 ohm in series with the single clamp device, tried on the TIA alone (schematic, hand
runs at tt), held the 2 mA
and 6.32 mA echoes within 70 ps of 2 uA at the TIA output but left 20 mA 460 ps late.

None of the four was kept. A9 shows the trade. With less lateness from the front end, the
compensation in the later stages, which is unchanged, now pulls the 632 uA and 2 mA echoes early at
ss_cold and ss_hot, and pulls 20 mA 240 ps early at ff_cold. Probes of A9 and A10 in the channel (hand runs of the `walk` deck, schematic with the extracted
biquad)
(crossings of the biquad and post-amplifier outputs and of the undelayed comparator output) show
where the pull comes from. At ff_cold the comparator moves the 20 mA crossing 510 ps earlier than
that of 2 uA, against 155 ps at tt, because its 16 MHz input coupling droops while the
post-amplifier output sits limited near 470 mV for about 4 ns. At ss_hot (A10) the 632 uA and 2 mA echoes
cross 110 ps and 190 ps earlier at the post-amplifier output than at its input, against 20 ps for
2 uA.

## 6 Bound at the input

The clamp study (doc/clamp_study, ideal elements in ngspice) bounds what any circuit at `in` can do.
With 375 ohm of input resistance and an ideal clamp 0.8 V to 1.2 V above the resting level, the
20 mA echo crosses 591 ps to 381 ps late at the input, and with 250 ohm still 495 ps to 286 ps late
(section 5 of the study). The `input_clamp` row allows `in` up to vdd + 0.3 V, which leaves 0.77 V
of room at ss_cold, 0.84 V at ss_hot, 0.97 V at tt and 1.09 V at ff_cold above the resting levels
of the present TIA (0.61, 0.54, 0.53 and 0.53 V in the `walk` runs). The present TIA makes 20 mA
587 ps late at `in` at tt (TIA alone, schematic, hand run), against about 480 ps for the ideal clamp with the
same room.

No circuit at `in` can therefore bring the 20 mA lateness near the 190 ps aimed at, and the
compensation in the later stages stays in the hundreds of picoseconds. Its pull depends on the
swing and the time for which the limited stages sit at their rails, which move with the corner,
while the lateness it cancels moves with the room at `in`, which is set by vdd. The walk row stays in
signoff/pending with the figures of the design before these attempts (256, 248, 262 and 234 ps).

## 7 Attempts with the clamp pull

The third cut takes the pull from the currents that hold `in` (doc/clamp_study, sections 6 and 7),
and relaxes the couplings after the biquad. Each attempt below was judged on the schematic with the
extracted biquad. "probe" marks a hand run of the `walk` deck at seven levels (2 µA, 20 µA, 632 µA,
2 mA, 6.32 mA, 11.2 mA and 20 mA) with internal nodes saved, and its walk spans those seven levels.
"signoff" marks `signoff sim signoff/bazxing.toml walk` with all nine levels, and the `echo` figure
is the row's shift of a 10 µA echo 100 ns after 20 mA. The starting point is the walk of the `walk`
bench at 7c99192 (signoff, tt), 256 ps.

| # | change and reason | run | walk (ps) | kept |
|---|---|---|---|---|
| A12 | 1:20 copy of xmck charging a 0.4 pF node that gates a 600 µA tail, whose drop across 900 ohm is coupled onto ref by 4 pF | probe, tt | 298 | no, xmck carries 1 mA of the 14 mA that holds `in` at 20 mA, so only 20 mA was pulled |
| A13 | copies of xmfs and xmck at 1:14, mirror 1:4 into 0.25 pF with a 4 ns leak, 600 µA tail, 1.2 kohm, 2 pF onto ref | probe, tt | 302 | no, 20 mA pulled 223 ps early while 6.32 mA and 11.2 mA stayed below the pull device's threshold |
| A13 | the same with the post-amplifier high-pass at 35 MHz, tail 600 µA / 300 µA | probe, tt | 221 / 246 | no |
| A14 | mirror 1:2, tail 450 µA, high-pass at 35 MHz | probe, tt / ss_cold / ss_hot / ff_cold | 139 / 132 / 115 / 462 | no, 20 mA crossed 395 ps early at ff_cold |
| A14 | the same with the comparator's first two couplings at 8 MHz | probe, ff_cold | 311 | no |
| A15 | charge node resting on a replica of the pull device's gate, tail 400 to 500 µA, high-pass at 8 or 17 MHz, first two comparator couplings at 8 MHz | probe, tt / ff_cold, best at 500 µA and 17 MHz | 79 / 76 | no, see A16 |
| A16 | A15 at 500 µA and 17 MHz with the comparator couplings unchanged at 16 MHz (commit 2331cf7) | signoff, tt / ss_cold / ss_hot / ff_cold | 82 / 120 / 83 / 80 | no, `echo` 60 ps at tt and 244 ps at ss_hot |
| A17 | A16 with the high-pass at 35 MHz / 8 MHz, to shorten the tail after 20 mA | signoff `echo` ss_hot; probe, ff_cold | `echo` 129 / 271; walk 537 / 174 | no |
| A18 | A16 with the first two comparator couplings at 32 MHz / 24 MHz | probe, ff_cold; signoff `echo` ss_hot at 24 MHz and 450 µA | 449 / 141; `echo` 110 | no |
| A19 | A18 at 24 MHz and 450 µA with the leak cut from 4 ns to 2.6 ns (commit 7c24122) | signoff, tt / ss_cold / ss_hot / ff_cold | 144 / 80 / 123 / 136 | no, `echo` met (5.9 ps at tt, 89.8 ps at ss_hot), but `startup` stopped on a too small time step at tt and ff_cold |
| A20 | A19 with the tail gate fed from vbn through 10.5 kohm and 1 pF, which keeps the tail's kick off vbn and let `startup` run at tt and ff_cold | signoff, tt / ss_cold / ss_hot / ff_cold | 107 / 84 / 85 / 311 | no, the tail now holds its full current through the pull and 20 mA crossed 237 ps early at ff_cold |
| A21 | A20 with the tail at 400 µA (commit 350874d) | signoff, tt / ss_cold / ss_hot / ff_cold | 157 / 80 / 137 / 142 | no, `echo` met (5.9 ps at tt, 88.0 ps at ss_hot) but `startup` stopped again at tt, at the end of the supply ramp |
| A22 | A20 with the tail at 420 µA | signoff, tt / ss_cold / ss_hot / ff_cold | 108 / 80 / 102 / 237 | yes, see section 8 |

The delays of A22 are listed below (signoff `walk`, schematic with the extracted biquad, worktree
state of the commit that adds A22), in ps from the echo peak to the `tout` edge.

| corner | 2 µA | 6.32 µA | 20 µA | 63.2 µA | 200 µA | 632 µA | 2 mA | 6.32 mA | 20 mA | walk |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5199 | 5144 | 5133 | 5152 | 5191 | 5198 | 5241 | 5225 | 5239 | 108 |
| ss_cold | 6026 | 5988 | 5967 | 5989 | 6001 | 5946 | 5981 | 5949 | 5956 | 80 |
| ss_hot | 6209 | 6152 | 6125 | 6135 | 6169 | 6171 | 6211 | 6198 | 6227 | 102 |
| ff_cold | 4401 | 4354 | 4356 | 4386 | 4438 | 4450 | 4475 | 4471 | 4239 | 237 |

Three findings shaped the result. First, the current that holds `in` flows in the feedback devices
(9 mA in xmfs and 4 mA in the stacked pair at the peak of 20 mA at tt, against 1 mA in xmck), so a
copy of xmck alone does not follow the clamped charge. Second, the pull works by lowering the
clipped biquad input below the biquad's limit late in the lobe, which leaves the biquad output a
shallower slope at its crossing. Any coupling after the biquad that droops while the post-amplifier
output is limited then moves 20 mA early, most at ff_cold, so the post-amplifier high-pass could
only be relaxed together with the pull and not raised again. Third, the couplings after the biquad
set the tail that a 20 mA echo leaves for the next one. Three sections near 10 ns (the biquad's
20 MHz, the post-amplifier at 17 MHz and the comparator at 16 MHz) left the comparator input 12 mV
off 95 ns after the echo at ss_hot, so the comparator's first two couplings were raised to 24 MHz
and the pull was shortened.

On A22 the largest gate that follows `in` is `in` itself (1.425 V at tt, 1.350 V at ss_cold, 1.371 V at ss_hot and
1.376 V at ff_cold, `gate_max_v`), and the lowest `in` on the return lobe is −0.213 V at ss_hot
(`in_low_v`).

## 8 Where it stands

A22 is the design in cells/ (TIA pull with a 420 µA tail on a filtered gate, post-amplifier
high-pass at 17 MHz, first two comparator couplings at 24 MHz). The table below gives its other
figures (signoff runs, schematic with the extracted biquad).

| bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| `walk` (ps) | 108 | 80 | 102 | 237 |
| `echo` shift (ps) | not run on A22 (5.9 on A21) | not run | 89.2 | not run |
| `startup` | 0 errors | not run | not run | 0 errors |
| `large_echo` lead of 50 mA / 200 mA on 2 µA (ps) | 107 / 1122 | not run | not run | not run |

The walk meets the specification's 250 ps at every corner without mismatch, and the 190 ps aimed at
everywhere but ff_cold. There the 20 mA echo crosses 162 ps before 2 µA, because the pull lies close
to the point where it lowers the biquad input too far. The tail sets that point: 400 µA put 20 mA
44 ps late at ff_cold and 450 µA put it 237 ps early. 400 µA met 190 ps at every corner (A21), but
`startup` stopped on a too small time step at the end of the supply ramp at tt, while 420 µA runs,
so the row is numerically fragile near this design. Ten mismatch seeds and the crossed corners were
not run. At ff_cold the seeds of the second cut added up to 45 ps, so the walk with mismatch is
expected to exceed 250 ps there.

Both 50 mA and 200 mA give one edge (`large_echo`, tt). 50 mA comes 107 ps before the 2 µA edge,
inside the 250 ps sought, while 200 mA comes 1122 ps before it, because the post-amplifier
high-pass and the comparator couplings droop during its long limited lobe. The pull itself
saturates. At 200 mA `in` reaches 2.17 V, so the gate of xm1 exceeds 1.65 V above the walk range.

## 9 Small end

The 2 uA echo crossed 90, 153, 128 and 90 ps after the earliest level at tt, ss_cold, ss_hot and
ff_cold, against at most 60 ps aimed at. Where that lateness arises is found by the `share` bench
(doc/small_end.md). At tt, ss_hot and ff_cold most of it came from the comparator's buffer, which
switched slowly on the edge that a 2 uA echo left at stage 4. Each attempt below was judged first
by the block runs of `share` on the biquad output recorded in the channel at 519a244, then by
`walk` at every corner (signoff, schematic with the extracted biquad). Figures are the 2 uA delay
after 20 uA at `tout` (block runs) and after the earliest level (walk), in ps.

| # | change and reason | corner | 2 uA after 20 uA, block (ps) | 2 uA after the earliest, walk (ps) | kept |
|---|---|---|---|---|---|
| A23 | comparator stage 1 at L 0.2 um and stages 2 to 4 one step longer (0.2 and 0.3 um), W scaled with L, for more output resistance and gain | tt | not run | not run | no, `tcomp_ac` gave 40.5 against 50.2 of gain at 225 MHz (tt) and 24.2 against 39.5 (ss_hot) |
| A24 | a fifth limiting stage, a copy of stage 4 with its gates on the outputs of stage 4, so that the buffer sees a limited edge | tt | 65 | not run | no, A25 cut ss_hot further |
| A24 | | ss_hot | 82 | not run | |
| A25 | fifth and sixth stages, both copies of stage 4 with their gates on the outputs ahead | tt | 63 | 67 | no, no operating point at ss_cold for some seeds |
| A25 | | ss_cold | 77 | 155 | |
| A25 | | ss_hot | 73 | 107 | |
| A25 | | ff_cold | 53 | 68 | |
| A26 | A25 with stages 3 to 6 at L 0.13 um (W scaled with L), for less gate capacitance and faster poles | ss_cold | not run | not run | no, `tcomp_ac` put the four tails 3 to 12 mV into the triode region |
| A27 | A25 with stages 5 and 6 coupled as stage 4 (0.72 pF, 55 kohm to the mid-point of the outputs ahead) | tt | 43 | 46 | not yet, seed 9 of `tcomp_offset` at ss_cold found no operating point |
| A27 | | ss_cold | 67 | 146 | |
| A27 | | ss_hot | 59 | 89 | |
| A27 | | ff_cold | 34 | 62 | |

The same block runs of 519a244 give 88, 75, 97 and 75 ps at tt, ss_cold, ss_hot and ff_cold.

A23 failed because the gain of each stage was not set by the output resistance. The longer gates
load the coupling ahead with more capacitance, and stage 1 still sits at the edge of saturation at
tt and ss_hot (62 and 35 mV of V_DS − V_DSAT), so every stage lost gain.

A25 cut the 2 uA lateness by 21 to 23 ps at tt, ss_hot and ff_cold and left ss_cold unchanged,
where the lateness moved from the buffer into stages 3 to 5. It was dropped because the chain of
stages 4, 5 and 6 without a coupling left the operating point unsolved at ss_cold: seed 4 of
`tcomp_offset` and seeds 1 and 3 of `arming` stopped with every node NaN after gmin stepping, source
stepping and the transient start had failed. Seeds 1 to 4 of 519a244 started in the same bench.

A26 raised the poles of stages 2 to 4 at ss_cold from 1.5 to 1.8 GHz to 2.1 to 2.7 GHz
(`tcomp_ac`), but the shorter devices need more gate-source voltage, and their tails, which had 54
to 60 mV of room, lost it. Tails twice as wide on the same mirror would have doubled the current.

A27 (55ba5b7) finds the operating point of seeds 1 to 3 of `arming` at ss_cold (that run was
stopped before its figures), but seed 9 of ten in `tcomp_offset` at ss_cold still does not, while
every seed of 519a244 does. It is not kept in the cell until that start is found, because the
`arming` row draws ten seeds at ss_cold on the whole channel. It cuts the 2 uA
lateness after the earliest level to 46, 146, 89 and 62 ps at tt, ss_cold, ss_hot and ff_cold (from
90, 153, 128 and 90 ps), and after 20 uA to 42, 66, 58 and 32 ps (from 88, 74, 97 and 74 ps). With
the couplings, stages 3 to 6 add 16 to 26 ps at tt, ss_hot and ff_cold (block runs), against 41 to
47 ps in A25 and 15 to 25 ps for stages 3 and 4 before. The walk is 244, 245, 251 and 172 ps against
248, 247, 256 and 163 ps before. The 60 ps aimed at is met at tt alone. At the slow corners the
earliest level is 632 uA, which the post-amplifier's high-pass pulls about 100 ps ahead of 2 uA, so
the target there rests on the large end.

The comparator in the cell therefore stays as at 519a244, whose walk is 248, 247, 256 and 163 ps at
tt, ss_cold, ss_hot and ff_cold (`walk`, schematic with the extracted biquad).

## 10 The pull with the m merge and the arming changes

With the biquad netlist merged by m (doc/extracted_netlist.md) and the arming changes of
doc/arming_attempts.md, A22 gave a walk of 108 ps at tt, 109 ps at ss_hot and 144 ps at ff_cold, but
`echo` moved the second echo by 112 ps at ss_hot against 100 ps. The comparator's third and fourth
couplings (4 MHz) were still charged 100 ns after the 20 mA echo. The runs below are `signoff sim`
of one bench at one corner, schematic with the extracted biquad.

| attempt | change | `echo` at ss_hot (ps) | walk at ff_cold (ps) | kept |
|---|---|---|---|---|
| A28 | comparator stages 3 and 4 coupled at 8 MHz (27 kohm) | 13.6 | 204 | no, the 20 mA echo droops early at ff_cold |
| A29 | the same at 6 MHz (41 kohm), commit 15d9d8c | 77.8 | 150 | yes |

On A29 the walk is 112, 67, 121 and 150 ps at tt, ss_cold, ss_hot and ff_cold, and `echo` gives
32.2, 43.6, 77.8 and 45.9 ps.

The pull was then taken out of the cells again (commit cce8169, design failure note 82). With it,
seed 6 of `arming` at ff_cold read 129 nA of input noise against 78 to 79 nA for the other seeds
run, which put its threshold at 3.0 times the noise, and the channel model with a pull state of its
own came to 60.5 ps against the 40 ps of `model_walk`. The post-amplifier high-pass went back to
70 MHz and the comparator couplings to 16, 16, 4 and 4 MHz. The walk of the release is that of the
second cut's chain on the m-merged biquad, 251, 259, 264 and 153 ps at tt, ss_cold, ss_hot and
ff_cold
(`walk`, one bench a corner, cells of commit cce8169), and stays in signoff/pending.
