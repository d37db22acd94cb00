# Echoes above the walk range

## 1 Record

The specification's walk range ends at 20 mA, but a near target can give more. `make large-echo`
runs the channel at tt with echoes of 2 uA, 50 mA and 200 mA (benches/large_echo.spice in
benches/blocks.toml, outside CI) and counts the `tout` edges of each. The table gives the run of
commit cce8169, schematic with the extracted biquad. The advance is the time by which the echo's edge
comes before that of 2 uA.

| echo | edges | peak of `in` | delay from the echo peak | advance on 2 uA |
|---|---|---|---|---|
| 2 uA | 1 | 0.535 V | 5770 ps | |
| 50 mA | 1 | 1.518 V | 6009 ps | -239 ps |
| 200 mA | 1 | 2.169 V | 5348 ps | 422 ps |

## 2 Findings

Every echo gives one edge. The 50 mA echo comes 239 ps after 2 uA, just inside the 250 ps of the
walk limit, as the walk's large end keeps growing with the clamped charge. The 200 mA echo comes
422 ps early, because the post-amplifier's 70 MHz high-pass and the comparator's couplings droop
under its long limited lobe. At 200 mA `in` reaches 2.17 V, so the gate of the input device is above
the 1.65 V of the thin oxide for the length of the clamp. Both stay open in signoff/pending
(`large_echo_200ma`).
