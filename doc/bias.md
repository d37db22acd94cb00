# bias: gm-tracking reference

## 1 Design

The bias block holds two references. The fixed reference mirrors the external 100 µA on `ibias`
into `vbn` and `vbp`, as before. The gm-tracking reference is a self-biased beta multiplier with an
rppd resistor. Its loop holds gm of the core device times the resistor nearly constant, so a
resistor-load stage biased from it keeps its gain gm·R over the corners. The core runs at about
47 µA in moderate inversion, and a PMOS mirror feeds sixteen times that current into a
diode-connected device of eight unit devices (sg13_lv_nmos, unit w=10u l=0.5u ng=2), whose gate is
`vbg`. Every mirror on `vbg` uses that unit device or a multiple of it. The diode is eight units wide
because its offset moves every `vbg` tail together, and with five `vbg` gain stages in the signal path
a one-unit diode spread the gain to the arming pair by 5.6 % σ (doc/arming_spread).

`vbg` biases the tails of both post-amplifier pairs (`xm1t`, `xm2t`) and of the four gain stages of
the arming path. The post-amplifier followers, the TIA, the biquad, the timing comparator and the
threshold pair stay on `vbn` and `vbp`.

A start-up branch is placed beside the core. With no current in the core, a weak PMOS pull-up
raises a node that turns on an NMOS from the PMOS mirror gate into the core gate. Once `vbg` is up,
an NMOS on `vbg` pulls that node to ground and the start-up device turns off.

The tail current now rises with temperature, so the post-amplifier was adapted to keep its headroom
at ss_hot. Its first pair takes its input common mode from a replica of itself standing on an rppd
resistor instead of from the biquad output, which holds the first tail 0.20 V above its saturation voltage at tt and 80 mV above it at ss_hot.
The second pair is 15 µm wide with a 1.6 kΩ load, and the followers are 100 µm wide at 0.8 mA. Both
pairs were kept narrow, because wider pairs limit earlier and make the 20 mA echo cross later.

## 2 Ports

The block has the ports below (`.subckt bias ibias vbn vbp vbg vdd vss`).

| port | direction | function |
|---|---|---|
| `ibias` | input | 100 µA reference current into a diode-connected NMOS |
| `vbn` | output | fixed NMOS bias, 100 µA in a unit device |
| `vbp` | output | fixed PMOS bias, 100 µA in w=20u l=0.5u ng=4 |
| `vbg` | output | gm-tracking NMOS bias, current given in section 3 |
| `vdd`, `vss` | supply | 1.2 V and ground |

## 3 Reference current

The table gives the gm-tracking reference at each corner, from the `bias_startup` block bench on
the schematic with no mismatch. For the corners other than tt, the `kit_tt.spice` line of the bench
is replaced by the model lines, temperature and supply of the corner. The unit current is that of a
unit device on `vbg` with its drain held at 0.3 V, as the post-amplifier tails sit.

| corner | vbg | diode current | unit current at 0.3 V | core current | core gm |
|---|---|---|---|---|---|
| tt | 0.435 V | 93.9 µA | 87.6 µA | 47.1 µA | 0.51 mS |
| ss_cold | 0.466 V | 58.5 µA | 52.6 µA | 29.4 µA | 0.46 mS |
| ss_hot | 0.476 V | 105.4 µA | 97.4 µA | 52.9 µA | 0.42 mS |
| ff_cold | 0.400 V | 86.1 µA | 81.2 µA | 43.2 µA | 0.61 mS |

## 4 Start-up

The supply ramps from 0 V to its corner value in 10 µs, and `vbg` reaches 90 % of its final value
between 4.0 µs (ff_cold) and 6.1 µs (ss_hot) after the ramp starts. The block bench and a hand-run
copy of the channel `startup` deck that also writes `vbg` agree within 0.1 µs and 1 mV. A core that has not started leaves `vbg` at 0 V. The operating point
is correct when `vbg` (`xdut.vbg` in the channel benches) lies between 0.30 V and 0.65 V at the end
of the `startup` run. The start-up pull-down `xms2` is a switch and sits in triode by design, and
the kick device `xms3` carries no current once the core runs.

## 5 Headroom

The lowest V_DS − V_DSAT on `vbg` and in the post-amplifier is listed below, from a `.op` of the
whole channel at each corner (schematic), with the supply at 1.08 V. Every device keeps at least
50 mV, apart from the two start-up devices of section 4.

| device | ss_cold | ss_hot |
|---|---|---|
| post-amplifier first tail (`xm1t`) | 176 mV | 80 mV |
| post-amplifier second tail (`xm2t`) | 254 mV | 69 mV |
| post-amplifier follower tails (`xm3ta`, `xm3tb`) | 206 mV | 62 mV |
| common-mode replica (`xmcr`) | 380 mV | 257 mV |
| core devices (`xmg1`, `xmg2`) | 251 mV | 160 mV |
| output diode (`xmg6`) | 334 mV | 246 mV |

## 6 Post-amplifier

The post-amplifier on `vbg` gives the figures below in its `postamp_ac` block bench (schematic, bias
block included, corners set as in section 3). Gains are read at 200 MHz, above the 70 MHz input
coupling.

| corner | supply current | gain | −3 dB | first pole | second pole | output pole |
|---|---|---|---|---|---|---|
| tt | 2.40 mA | 4.99 | 906 MHz | 1.40 GHz | 1.37 GHz | 2.90 GHz |
| ss_cold | 1.95 mA | 4.33 | 793 MHz | 1.15 GHz | 1.23 GHz | 2.99 GHz |
| ss_hot | 2.31 mA | 4.55 | 782 MHz | 1.20 GHz | 1.20 GHz | 2.19 GHz |
| ff_cold | 2.52 mA | 5.32 | 1.04 GHz | 1.69 GHz | 1.53 GHz | 3.77 GHz |

## 7 Channel results

The table compares the channel before and after the change. Each figure is from one run of
`signoff sim signoff/bazxing.toml ac --corner C` on the schematic, with no mismatch.

| corner | zt_peak_kohm before | zt_peak_kohm after | f_upper_mhz before | f_upper_mhz after | noise_in_na before | noise_in_na after |
|---|---|---|---|---|---|---|
| tt | 18.75 | 18.68 | 280.6 | 279.9 | 90.0 | 88.8 |
| ss_cold | 30.09 | 18.75 | 273.4 | 273.1 | 73.5 | 75.7 |
| ss_hot | 11.57 | 13.16 | 275.5 | 274.8 | 119.9 | 116.1 |
| ff_cold | 25.78 | 23.76 | 292.1 | 291.3 | 72.7 | 72.2 |

The other rows of the channel are given below, each from one `signoff sim` run on the schematic,
except the phase margin. The `stab` deck instantiates the blocks with their old ports, so its figure
comes from a copy of that deck with `vbg` added to the bias and post-amplifier instances, run by
hand and measured by `meas.post stab`.

| row | tt | ss_cold | ss_hot | ff_cold | before |
|---|---|---|---|---|---|
| walk_pp_ps | 271.1 | 230.2 | 267.1 | 162.2 | 278, 240, 268, 170 |
| p_mw | 16.76 | | 14.16 | | 16.96 (tt), 14.21 (ss_hot) |
| startup errors | 0 | 0 | 0 | 0 | 0 |
| function edge_errors | 0 | | 0 | | 0 |
| tia_pm_deg | 100.1 | 99.7 | 101.6 | 98.6 | 100.1 (tt), 101.6 (ss_hot) |

## 8 Remaining spread

The peak transimpedance now spans 13.2 kΩ to 23.8 kΩ, which is ± 29 % about its middle, against
± 44 % before, so the ± 15 % target is not met. The post-amplifier gain at 200 MHz now lies between
4.38 and 5.41. The biquad, which stays on the fixed `vbn`, has a gain at 200 MHz of 1.08 at
ss_hot and 1.84 at ff_cold (1.45 at tt), and that alone spans ± 26 %. Its gain falls at ss_hot
because its transconductors run on a fixed current. The chain can only be flattened further if the
biquad gain near the peak is held over the corners, or if the post-amplifier gain rises at ss_hot,
where its tails have no more headroom at 1.08 V.

## 9 TIA load reference

The TIA load reference (`xmnd`) was also run from `vbg`, with the post-amplifier followers then at
160 µm. The TIA load current fell from 1.21 mA to 0.75 mA at ss_cold, the 20 mA echo crossed 38 ps
later and the walk at ss_cold rose from 226 ps to 258 ps (`walk` bench, schematic). The peak
transimpedance spanned 13.3 kΩ to 23.5 kΩ with it and 13.2 kΩ to 23.8 kΩ without it, because the
TIA transimpedance is set by its feedback resistor. The TIA load reference therefore stays on `vbn`.

## 10 Biquad on the gm-tracking bias

The biquad was also run from gm-tracking references, to flatten the chain gain. Two further
outputs of this block fed it: an NMOS gate for the tails, taking three quarters of its current from
the core and a quarter from the fixed `vbp`, and a PMOS gate with a 1:1 copy of that current for the
loads, the CMFB tails and the common-mode reference. The drawn biquad was unchanged. On the core
alone the tails fell to 91 µA at ff_cold and the walk there rose from 234 ps to 261 ps, so the fixed
share was added. The change was not kept.

The table compares the two, each figure from one `signoff sim` run at the corner on the schematic
with the extracted biquad and no mismatch. The figures before are from the same benches, except the
walk and the phase margins, which are from the CI run of commit ade834a (README section 1), whose
bias and biquad are those the trial started from.

| figure | tt | ss_cold | ss_hot | ff_cold | before (tt, ss_cold, ss_hot, ff_cold) |
|---|---|---|---|---|---|
| `ac` zt_peak_kohm | 20.23 | 17.22 | 15.02 | 24.76 | 19.96, 20.13, 14.37, 24.75 |
| `ac` noise_in_na | 84.9 | 78.9 | 106.0 | 71.2 | 85.6, 72.7, 109.2, 71.4 |
| `arming` thr_over_noise, unequal pair | 5.96 | 8.36 | 10.59 | 3.56 | 6.23, 8.16, 10.28, 3.55 |
| `walk` walk_pp_ps | 257.9 | 215.2 | 259.7 | 233.7 | 256, 247, 263, 234 |
| `stab` cmfb_pm_deg | 50.4 | 52.9 | 62.4 | 48.3 | 55.8, 55.2, 66.1, 53.4 |
| `biquad_stab` cmfb_pm_deg | 53.6 | 55.9 | 65.1 | 52.2 | 60.0, 63.5, 71.2, 52.4 |

The peak transimpedance spread fell only from ± 26.5 % to ± 24.5 %, against ± 15 % aimed at. At
ss_hot 1.4 times the biquad current raised its gain at the chain peak by only 8 %, and its gm2
tails keep 55 mV of V_DS − V_DSAT there at 1.12 times the tt current, so the tails cannot rise
enough. The post-amplifier gain follows `vbg` almost in proportion, but its follower tails keep
only 62 mV at ss_hot. The core current at ss_cold is 0.68 times that at ff_cold, close to the square
of the rppd sheet-resistance spread, and core devices of L 1 to 8 or a core in weak inversion raised
the ratio of ss_hot to ff_cold current by at most 4 %. With 1.35 pF on each new gate the `startup`
run stopped at ff_cold on a time step too small at `ibias`, and with 5.4 pF the CMFB margin in `stab` fell by up to
5.4 degrees. The trial's `biquad_stab` deck took its bias from this block instead of ideal sources,
so that column compares two decks. No row moved from missed to met, so the biquad stays on `vbn` and `vbp`. The arming
row, which the flat gain was meant to serve, takes its trip from the supply instead
(doc/arming_attempts.md, attempt 9).

The CMFB reference-side pair of the biquad (`xb1`, `xb2`) keeps 43 mV and 26 mV of V_DS − V_DSAT at
ss_hot on `vbn` and `vbp` (`.op` of the channel, schematic biquad), under the 50 mV kept elsewhere.
Both loops still hold the output common mode at 0.68 V there. It is listed in signoff/pending,
because the cell is drawn.
