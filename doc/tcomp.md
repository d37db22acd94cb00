# Timing comparator (tcomp)

## 1 Design

The timing comparator takes the post-amplifier output and turns the first zero crossing of the
echo into the falling edge of `tfast`. Four resistor-load NMOS limiting stages are followed by a
differential-to-CMOS buffer and two inverters. Every stage sits behind its own cap_cmim coupling,
so the offset of the stage ahead never reaches the next gate. The input and stage 2 couplings have a
16 MHz corner. Those of stages 3 and 4 sit at 4 MHz, because a 20 mA echo holds the limited stages
for about 6 ns, and a faster corner lets their output droop so far that the echo crosses early.
Stages 3 and 4 return their gates to the mid-point of the outputs ahead through 20 kΩ taps, which
keeps the old common mode without a new reference. What remains is the offset of
stage 4 and the buffer, divided by the gain of three stages.

`tfast` is then delayed by D to give `tcmp`. Each edge of `tfast` starts its own ramp (A for the
rising edge, B for the falling edge): a 34 µA sink discharges a cap_cmim from vdd, and a comparator
trips when the ramp reaches `vref`, which sits the same current times 10.3 kΩ (rppd) below vdd. The
ramp time is therefore R·C and does not depend on the current, the supply or the MOS speed. An
output latch is set by trip A and reset by trip B. A started ramp runs to its trip even if `tfast`
turns back first, and it is reset on the opposite phase, so a lobe shorter than D is delayed and not
lost. The undelayed output is kept as the internal net `tfast` (xdut.xtcomp.tfast in channel benches).

## 2 Ports

The cell has the following ports.

| port | direction | function |
|---|---|---|
| `inp`, `inn` | input | post-amplifier output, coupled through 1 pF |
| `tcmp` | output | comparator output delayed by D, drives the arming logic (15 fF) |
| `vbn` | input | NMOS bias line, filtered locally to `vbf` |
| `vbp` | input | not used |
| `vdd`, `vss` | supply | 1.2 V and ground |

## 3 Delay D

D is the ramp time (xdr times xca or xcb, including 22 fF of device capacitance) plus about 0.9 ns
from the ramp start, the switch kick, the comparator and the latch. The cell was characterised
below with xca and xcb at 7.2 um, a ramp of about 1.05 ns and D near 2.0 ns at tt. In the channel
they are 11 um, a ramp of about 2.1 ns and D near 3.1 ns at tt, because the arming decision on an
echo at the threshold must come at least 0.3 ns before the delayed edge (doc/arming_attempts.md,
attempts 4, 5, 16 and 17). The tables of D below were not rerun at that size. The MOS part
moves D by 4 % to 5 % over the process corners, and the rppd and cap_cmim corners (each ± 10 %)
move it by ± 10 %. The falling edge is the timing edge, and the rising edge opens the arming
window.

D must exceed the second-lobe arming decision of an echo at the threshold by at least 0.3 ns and
stay below the first-lobe high time of a 20 mA echo at `tfast` (6.1 ns to 7.3 ns in section 4.1) at
every corner and crossed corner. The ± 21 % spread of R·C over the kit corners must fit inside that
window.

## 4 Results

All figures are from the schematic. Offset and D under mismatch come from `tcomp_offset` with
seeds 1 to 10 at each corner. The input-referred offset is the spread of the crossing time of a
16 mV damped sine (15.9 mV/ns at the first crossing) times that slope.

A comparator with two more limiting stages, each coupled as stage 4 (55ba5b7, doc/small_end.md),
gave 0.091, 0.087 and 0.098 mV σ at tt, ss_hot and ff_cold over seeds 1 to 10. At ss_cold seed 9
found no operating point with it, so the cell keeps four stages.

The offset and the crossing-time spread at each corner are listed below.

| corner  | offset σ (mV) | crossing σ (ps) | crossing delay, nominal (ps) |
|---------|---------------|-----------------|------------------------------|
| tt      | 0.182         | 11.5            | 376                          |
| ss_cold | 0.127         | 8.0             | 467                          |
| ss_hot  | 0.203         | 12.8            | 495                          |
| ff_cold | 0.175         | 11.1            | 278                          |

D was measured on the second lobe of a 100 mV damped sine, nominal (no seeds), and over seeds 1 to
10. The crossed corners are hand runs of the same deck and stimulus with the kit libraries swapped.

| corner                          | D rising (ps) | D falling (ps) | mismatch (ps) | falling, seeds 1 to 10 (ps) |
|---------------------------------|---------------|----------------|---------------|-----------------------------|
| tt                              | 1981          | 1965           | 16            | 1908 to 2045                |
| ss_cold                         | 2313          | 2277           | 36            | 2208 to 2371                |
| ss_hot                          | 2389          | 2344           | 46            | 2269 to 2444                |
| ff_cold                         | 1664          | 1669           | −5            | 1625 to 1734                |
| ff, res/cap typ, 1.08 V, 105 °C | 2041          | 2014           | 27            |                             |
| ss, res/cap bcs, 1.08 V, −40 °C | 1915          | 1864           | 51            |                             |
| ff, res/cap wcs, 1.32 V, −40 °C | 2035          | 2051           | −16           |                             |

Over the seeds the rising-to-falling mismatch has a σ of 48 ps to 68 ps, mostly from the offsets of
the two ramp comparators.

The noise of D is estimated at about 2 ps rms per edge at tt. A `.noise` hand run of ramp
comparator A at its trip point gives 10 mV rms at `hita` for a gain of 28, which is 0.36 mV rms
at its input, or 1.1 ps on the 0.33 V/ns ramp. The sink current noise integrated over the ramp and
the kT/C of the ramp add about 1.5 ps by hand calculation. No transient noise run was made.

The crossing delay against amplitude comes from `tcomp_pulse`, where the post-amplifier drives the
comparator and the delay is taken from the post-amplifier output crossing to `tfast`. The first-lobe
peak at the comparator input is given for tt, and it is within 40 % of that at the other corners.

| peak at tt (mV) | 1.4 | 3.4 | 6.9 | 17  | 69  | 168 | 471 |
|-----------------|-----|-----|-----|-----|-----|-----|-----|
| tt (ps)         | 578 | 498 | 444 | 386 | 340 | 330 | 330 |
| ss_cold (ps)    | 607 | 536 | 492 | 458 | 423 | 410 | 413 |
| ss_hot (ps)     | 626 | 609 | 563 | 498 | 431 | 415 | 408 |
| ff_cold (ps)    | 517 | 415 | 358 | 303 | 270 | 265 | 275 |

From the 3.4 mV column to the largest output the spread is 168 ps at tt, 126 ps at ss_cold, 201 ps
at ss_hot and 150 ps at ff_cold. From the 17 mV column up it is 56, 48, 90 and 38 ps. The cell
before this change gave 176 ps and 72 ps at tt over the same ranges (hand run of the same deck).
With 16 MHz couplings ahead of stages 3 and 4 the tt spreads were 149 ps and 34 ps, but the 20 mA
echo then crossed 400 ps early in the channel at ff_cold.

Recovery comes from `tcomp_echo` at tt on the whole channel. A 10 µA echo 100 ns after a 20 mA echo
crosses 13 ps later at `tfast` than the same echo alone, and 12 ps earlier at the comparator
input. The 16 MHz couplings have settled by then, and what the 4 MHz couplings still hold is divided
by the gain of the stages ahead of them. What remains is a slow baseline drift that the front end
leaves after the 20 mA echo, which each coupling turns into a small offset of its own sign. The
cell before this change gave −10 ps at `tfast` in a hand run of the same deck. With 2 MHz couplings
the figure was −26 ps, and with 16 MHz couplings +13 ps.

In the same run the first lobe of the 20 mA echo stays above 2 mV behind the input coupling for
6.1 ns, and D on its crossing is 1957 ps.

The idle supply current at tt is 3.49 mA, against 3.19 mA for the cell without D and without the
couplings ahead of stages 3 and 4 (hand run of the `tcomp_offset` circuit, bench bias removed).

### 4.1 Window of D in the channel

D must outlast the arming decision on an echo at the threshold and stay shorter than the first lobe
of a 20 mA echo at the comparator, at every corner. `arming_late` prints D and the decision on the
smallest of 1.05, 1.4 and 2 times the threshold that arms, and `walk` prints the first lobe of the
20 mA echo at `tfast` and D on its crossing. The table below is generated by `python3 -m
meas.report window` from the whole sign-off run named in README section 1 (schematic, extracted
biquad, nominal). The crossed corners are in doc/crossed_corners.md section 4.

| corner | D (ns) | decision at the threshold (ns) | D after the decision (ns) | first lobe of 20 mA (ns) | D at 20 mA (ns) |
|---|---|---|---|---|---|
| ff_cold | 2.11 | 2.07 | 0.04 | 7.29 | 2.11 |
| ss_cold | 2.91 | 3.05 | -0.13 | 6.25 | 2.92 |
| ss_hot | 3.00 | 3.12 | -0.13 | 6.12 | 3.03 |
| tt | 2.51 | 2.50 | 0.00 | 6.47 | 2.51 |

The decision meets D within 0.2 ns at every corner. That is expected, because the bisection stops
where a smaller echo decides too late. At ss_cold and ss_hot the latch sets in the last gate delays
of the window, while the delayed output falls. Where this was looked at in the waveforms
(ss_passive_fast, doc/crossed_corners.md) the edge then came about 0.5 ns after the delayed
crossing, inside the 1 ns of `late_edges`, which gives 0 at every corner. A D longer by 1 ns lowered the threshold by only 5 %
(doc/arming_attempts.md, attempt 8), so the threshold is set by the trip and not by D. The 20 mA
lobe outlasts D by more than 3 ns. Where the undelayed output rests high before the echo, as it can
at ff_cold, the lobe is counted from 0.5 ns.

The table above is from cells with xca and xcb at 9.2 um. With 11 um and the arming path of
doc/arming_attempts.md attempt 17 (commit 6a649be, `signoff sim signoff/bazxing.toml arming_late`,
schematic with the extracted biquad, nominal) the decision on an echo of 1.05 times the threshold
comes before D as listed below. The figures at 13 um (attempt 16) are given beside.

| corner | D at 11 um (ns) | D after the decision at 11 um (ns) | D at 13 um (ns) | D after the decision at 13 um (ns) |
|---|---|---|---|---|
| tt | 3.11 | 0.32 | 3.86 | 1.07 |
| ss_cold | 3.63 | 0.25 | 4.46 | 1.01 |
| ss_hot | 3.71 | 0.36 | 4.48 | 1.12 |
| ff_cold | 2.60 | 0.20 | 3.22 | 0.82 |

The threshold was the same at both sizes at tt, ss_hot and ff_cold and 1.6 % higher at 11 um at ss_cold, so D hardly sets it any more. At 13 um
`noise_edges` gave two edges more than 1 ns early at tt, because D then exceeded the decision on an
echo of twice the threshold by 1.85 ns, and a noise toggle of `tfast` before the crossing set the
output latch after arming. The window of D is therefore bounded on both sides, and no single size
meets 0.3 ns at every corner without early edges. The 20 mA lobe was not rerun.

## 5 Verification

The block benches are plain decks in benches/blocks/ and benches/share/. Those listed in
benches/blocks.toml run with `signoff sim benches/blocks.toml BENCH`, outside CI.

| bench | figures | method |
|---|---|---|
| `tcomp_offset` | `input_referred_shift_mv`, `crossing_shift_ps`, `d_rise_ps`, `d_fall_ps`, `supply_ma` | 16 mV and 100 mV damped sines at 225 MHz into the comparator alone, run with seeds |
| `tcomp_ac` | `*_gain`, `*_pole_hz`, `vds_minus_vdsat_*_v`, `gm_*_ms`, `gds_*_ms` | operating point of every gain device and the gain of each stage at 225 MHz, comparator alone |
| `share` | crossing of every chain node for 2, 20, 200 and 632 µA | whole channel, then post-amplifier and comparators alone on the recorded biquad output (doc/small_end.md) |
| `tcomp_pulse` | `delay_from_tcomp_input_ps_*`, `d_fall_ps_*`, `input_peak_mv_*` | post-amplifier and comparator, seven amplitudes |
| `tcomp_echo` | `shift_10u_ps`, `input_shift_10u_ps`, `lobe_high_20m_ps`, `d_fall_20m_ps` | whole channel, 10 µA alone and 100 ns after a 20 mA echo, latches held clear |
