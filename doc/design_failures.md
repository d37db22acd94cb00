# bazxing design failures

Each note gives what failed, its cause and the fix. The figures are from the schematic, at tt unless
a corner is named, and come from the block bench or channel bench named in the note.

## 1 Return-lobe feedback device inverted the TIA output

On a 20 mA echo (`walk` bench, first TIA cut) `in` swung to -0.86 V on the return lobe, and the
diode-connected device for that polarity, drain and gate at `out`, pulled `out` down with it. The
TIA output then went low on both lobes, and its crossing came 3.8 ns after the echo peak. The return
lobe needs current from the supply, which the 1.4 mA load cannot give through `out`. The device was
replaced by an NMOS from vdd into `in` whose gate is on the feedback node (`xmsu`). It is off at rest
and sources the return current directly.

## 2 Single feedback diode clamped medium echoes

One 20 um diode-connected NMOS from `in` to the output starts to conduct as soon as the output
falls by about 0.4 V, which happens at about 100 uA. A 2 mA echo then peaked 0.17 V above the
input's DC level instead of 0.275 V, and crossed 270 ps late (`frontend` bench). The clamp is now a
stacked pair of 300 um devices that conducts only above about 1 V across it, with a 10 um single
device that takes over where the CS stage saturates.

## 3 TIA load copied the noise of its reference

The PMOS load carries 14 times the current of its local reference, and copied the reference's
noise with the same gain. The TIA alone, through an ideal 220 MHz filter, gave 150 nA rms input
noise, and the channel gave 235 nA (`ac` bench) against the limit of 130 nA. An RC filter of
50 kohm and 2 pF (1.6 MHz) on the load gate brought the TIA alone to 65 nA and the channel to
119 nA.

## 4 The 100 nF on vbl was not charged after 100 us

At power-up the dummy TIA charges the off-chip 100 nF through its own 7 kohm feedback resistor.
After 100 us `vbl` had reached 0.377 V of its 0.535 V, and four nodes failed the `startup` bench.
An NMOS from vdd to `vbl`, gated by the dummy output (`xmsud`), charges it while the dummy output
is high and turns off once the dummy settles. All nodes now settle within the bench.

## 5 Biquad CMFB latched at power-up

The first integrator sat at 0.38 V and the output at vdd (biquad block bench). The load mirrors
used other finger widths than the bias diode, and the fixed loads supplied more than the tails
sank, so the CMFB ran out of range. The load fingers were matched at 5 um and the fixed loads made
smaller than the tails.

## 6 Biquad gain of 1.1

Input pairs at L 0.13 had too much output conductance at the first integrator node. The pairs
moved to L 0.3 and gm1 was raised, which gives a gain of 2.02 at tt.

## 7 Biquad integrator clipped at 1 V

With the damping resistor across the output, the first integrator swung 1.7 times the output and
clipped on a 1 V input. gm3 was made 1.7 times gm2 with a first capacitor 1.7 times larger
(1.62 pF against 0.86 pF), so the first integrator swings no more than the output. Moving the
damping to the first integrator instead doubled the noise and was not kept.

## 8 Biquad noise read half its value

The first block bench referred the noise to half the differential input, and read 4.2 nV/rtHz
where the biquad made 8.35. The core was scaled 1.8 times in current, width and capacitance to reach
5.81 nV/rtHz at tt.

## 9 Biquad CMFB headroom at ss_cold and ss_hot

The CMFB pair had 35 mV of V_DS - V_DSAT at ss_cold, and the output-loop pair was in triode at
ss_hot. L 0.3, a diode on the sense side and wider control devices fixed both. Phase margin at
ff_cold fell from 58.4 to 55.3 degrees.

## 10 Post-amplifier first pole at 630 MHz

A 20 um second pair and its Miller capacitance loaded a 3.7 kohm first load. The second pair was cut
to 10 um, the first widened to 16 um and its load lowered to 2.85 kohm, which puts the pole at
1.22 GHz at tt (post-amplifier block bench).

## 11 Post-amplifier follower tails without headroom

The followers ran at 28 uA/um with a 0.61 V gate-source voltage, leaving their tails 25 mV at
ss_cold. They were widened to 80 um (12 uA/um), which leaves 66 mV.

## 12 Timing comparator buffer pair in triode

An 8 um PMOS mirror put its diode node at 0.56 V and the buffer pair at -7 mV of V_DS - V_DSAT at
tt. The PMOS was widened to 20 um.

## 13 Timing comparator delay spread of 133 ps

Small echoes stayed linear through stages 3 and 4 and the buffer, and crossed late. Stages 2 to 4 now
run at 750 uA with lower loads, stage 1 uses L 0.13 and the buffer 400 uA, and the coupling corners
sit at 16 MHz. The spread from 5 mV to 200 mV at the post-amplifier input is 49 ps at tt, 52 ps at
ss_cold and 33 ps at ff_cold (`tcomp_pulse` block bench).

## 14 Comparator buffer kicked the shared bias line

The post-amplifier input read 45 fF in an .ac run with the comparator as its load, because the
buffer's gain fed back through the shared `vbn` into the post-amplifier tails. An RC filter on `vbn`
inside the comparator removed the path, and the input reads 27 fF.

## 15 Two clock edges for one in the logic co-simulation

The adc_bridge had a gap between its thresholds, emitted x on slow edges, and Icarus counts 0-x-1
as two rising edges, so rearm lasted one cycle and the holdoff was halved. Both thresholds now sit
at half the supply.

## 16 rearm low at the operating point

d_cosim outputs are 0 until Icarus runs, so rearm was low at the operating point and tout started
high. The wrapper now outputs rearm inverted and an XSPICE inverter restores it, so rearm is high
from the operating point on.

## 17 Arming gain stage of 4 where 8 was planned

With gm/gds near 23 at L 0.3, one resistor-load stage gave 4.1. The arming path uses two stages of
about 2.8.

## 18 Arming threshold pair in triode

An undersized PMOS mirror dropped 0.8 V, put the wider pair device in triode and held `arm` high with
no signal. The mirror was widened.

## 19 Arming threshold lost at ss_cold

With a mirror load, channel-length modulation shrank the imbalance of the pair to 2 to 5 percent at
ss_cold, and the threshold fell to 1.9 mV. A diode load with a cross-coupled pair at 0.8 of its size
and a mirror output stage replaced it.

## 20 Arming gain-stage offset reached the pair

The DC-coupled gain stages multiplied their own offset by 7.75 at the pair, an estimated 10 mV sigma
against a 15 mV threshold. A second cap_cmim coupling now sits before the pair.

## 21 The channel armed again after a 20 mA echo at ss_cold

In the `function` and `echo` benches at ss_cold, `tout` rose a second time 80 to 93 ns after a
20 mA echo, and the 10 uA echo that followed was missed. The 20 mA echo charged the biquad's input
coupling capacitors, whose 3.3 MHz corner let the baseline recover with a time constant near 50 ns.
The post-amplifier carried that slope to the arming path, whose own coupling turned it into a
level of 0.18 V at the threshold pair while `rearm` released the latches. The biquad coupling
corner was raised to 10 MHz (8.2 kohm), and the second echo at ss_cold now shifts by 19 ps. The
walk at tt moved from 664 ps to 690 ps, and at 20 MHz it would have been 712 ps.

## 22 Input above vdd + 0.3 V at ss_cold

The stacked clamp pair's drop follows the NMOS threshold, which is highest at ss_cold, and a 20 mA
echo took `in` to 1.485 V, 0.405 V above the 1.08 V supply (`walk` bench). A clamp that follows vdd
was added: a PMOS senses `in` against a reference one threshold below vdd and turns on an NMOS sink.
A PMOS with its gate on the load reference clamped too hard at tt (1.29 V) and was not kept. The
excursion is now 0.22 V at tt and 0.27 V at ss_cold.

## 23 The 300 um clamp pair slowed small echoes

The stacked pair added about 60 ps of delay to the smallest echoes through its capacitance at
`in`. With the vdd-following clamp taking the largest echoes, the pair was cut to 100 um, which
also lowered the noise and raised the bandwidth.

## 24 Second-order high-pass shaping failed at ff_cold

Two RC sections at 35 MHz brought the walk to 246 ps at tt, but 573 ps at ff_cold, because the
20 mA echo then crosses on the droop of its limited plateau and the fast passive corner moves that
droop. Only first-order couplings are used.

## 25 Arming threshold doubled behind the post-amplifier high-pass

The 70 MHz coupling at the post-amplifier input cuts the lobe of small echoes by about 40 percent,
and the arming threshold rose from 5.3 to 11.5 times the input noise at tt (`arming` bench). The
pair ratio went from 32 to 26 back to 28 to 26, which gives 5.3 again.

## 26 The channel still armed again after a 20 mA echo at the lower threshold

With the threshold back at about 5 times the input noise, the `function` bench at ss_cold again
gave an extra edge 78 ns after the 20 mA echo, and the `echo` bench at ss_hot lost its second echo.
The post-amplifier output still carried a tail of 2 mV at that time, and the arming path's gain
turned it into 11 mV at the threshold pair, above the threshold. The biquad input coupling went
to 20 MHz and both couplings of the arming path to 40 MHz, so the tail decays within the 75 ns
before rearm. The function and echo benches pass at ss_cold and ss_hot, and the walk at tt moved
from 304 ps to 313 ps. The arming pair went to 27 to 26 fingers, because the faster couplings
also cut the lobe at the pair.

## 27 Input noise of 142 nA at ss_hot

The `ac` bench gave 142 nA at ss_hot against 130 nA. Integrating each device's spectrum showed the
post-amplifier making half of it (its first pair 25 percent, its coupling resistors 11 percent and
its first loads 11 percent), the biquad 21 percent and the TIA 19 percent. The post-amplifier's first
pair was made three times wider at three times the current with a third of the load, so its gain
stays at 2.7. Its coupling and the biquad's input coupling kept their time constants with three
times the capacitance, which lowers their resistor noise. The noise is now 90 nA at tt and 120 nA at
ss_hot. Note that ngspice's integrated per-device noise totals for these devices do not add up to
the total, so the breakdown was taken from the spectra.

## 28 Post-amplifier first pole at 3.7 GHz after the wider pair

With a third of the load, the first pole of the post-amplifier moved from 1.22 GHz to 3.67 GHz and
widened the band over which its noise counts. A 42 fF cap_cmim across the first loads (`xc1`)
puts it back at 1.23 GHz.

## 29 Drawn wiring pulled the biquad corner down to 300 MHz

The extracted biquad carried about 250 fF of wiring on `mid_p` and `mid_n`, 210 fF on `outp` and
`outn` and 170 fF on `gate_p` and `gate_n`. Its -3 dB frequency fell from 354 MHz to 300 MHz
(biquad block bench, extracted), and the channel gave 15.0 kohm and 104 nA at tt against 18.8 kohm
and 90 nA on the schematic (`ac` bench, extracted biquad). Taking only the node wiring off the
integrating capacitors restored the 220 MHz natural frequency but left Q at 0.66 instead of 0.70,
because the wiring on the degeneration nodes and the drawn junctions lower Q as well. The two
capacitors were therefore fitted to the magnitude response of the design before layout, which cut
xc1 from 1.63 pF to 1.10 pF and xc2 from 0.86 pF to 0.74 pF. The extracted biquad now reaches
355 MHz, and the channel gives 17.9 kohm, 92 nA and 288 MHz at tt (`ac` bench, extracted biquad).
The CMFB phase margin at ff_cold fell from 56.1 to 51.5 degrees (`biquad_stab`, extracted).

Note that the last 5 percent of transimpedance is lost ahead of the integrators. The wiring on
`gate_n` and between the two inputs loads the TIA output through xcc near the 200 MHz peak, and the
integrator capacitors cannot take it back without moving Q. The same gate wiring moves the input
coupling corner from 19.4 MHz to 18.6 MHz. xrgp and xrgn were kept, because the arming path now
clears the tail of a 20 mA echo with its own 120 MHz coupling.

## 30 Inverter-RC delay followed the MOS speed

A chain of six inverters with rppd and cap_cmim sections moved D by +46 % at ss and -23 % at ff
with typical passives (timing comparator study, schematic), because the inverters' own resistance
and gate capacitance were a quarter to a half of each section. D is now the ramp time of a cap_cmim
discharged by a sink whose current also sets the trip level across an rppd, so the current cancels
and D goes with R times C. The MOS share now moves D by +4 % and -5 % (`tcomp_offset`).

## 31 First ramp comparator decided too slowly

A mirror-load comparator on a 0.53 V ramp gave D of 3.1 ns, 0.85 ns of it from the MOS devices,
and its tail went into triode at the trip. A 0.35 V ramp, a resistor-load preamplifier ahead of a
rail-to-rail mirror stage, and a ramp started directly from `tfast` fixed it.

## 32 One coupling ahead of stage 3 left 0.27 mV of offset

The timing comparator still had 0.265 mV sigma at its input at tt (`tcomp_offset`, seeds 1 to 10),
because stage 3's own offset came through divided only by the gain of stages 1 and 2. A second
coupling ahead of stage 4 gives 0.18 mV at tt and at most 0.20 mV at ss_hot.

## 33 Couplings of 16 MHz inside the comparator broke walk at ff_cold

A 20 mA echo holds the limiting stages for about 6 ns, and a 16 MHz coupling ahead of stages 3 and
4 drooped far enough for the echo to cross 400 ps early, which gave 399 ps of walk at ff_cold
(`walk`, schematic). At 4 MHz the walk there is 231 ps. 2 MHz gave 198 ps, but the second echo then
moved by 26 ps and the `function` run stopped on a too small time step at the rearm release.

## 34 Block benches ran at a fixed supply and temperature

`tcomp_pulse` set its own `.temp 27` and a fixed 1.2 V supply, so signoff refused it at the other
corners. The block benches now take `{vdd}` and leave the temperature to the corner.

## 35 Post-amplifier tails without headroom at ss_hot

At a fixed 100 uA the follower tails had about 20 mV and the first tail 49 mV of V_DS - V_DSAT at
ss_hot, and on the gm-tracking current these fell to about 10 mV and 40 mV. The first pair now sets
its own input common mode from a replica on an rppd, the second pair is 15 um wide and the followers
are 100 um at 0.8 mA, which gives 80, 69 and 62 mV (`.op` of the channel, schematic).

## 36 Wider post-amplifier pairs made the walk worse

Pairs of 96 um and 30 um cured the headroom but gave 293 ps of walk at tt against 271 ps, because
wider pairs limit earlier and the 20 mA echo then crosses later. The pairs stay narrow.

## 37 TIA load reference on the gm-tracking bias broke the walk at ss_cold

The TIA load current fell from 1.21 mA to 0.75 mA at ss_cold, the 20 mA echo crossed 38 ps later
and the walk there rose from 226 ps to 258 ps, while the gain spread did not change because the TIA
gain is set by its feedback resistor. The TIA load reference stays on `vbn`.

## 38 gm-tracking start-up pull-down too weak at ss_cold

Gated by the core gate, the start-up pull-down left its node at 0.665 V at ss_cold, where the kick
device could conduct in normal operation. Gated from `vbg` with 4 um it holds the node at 6 mV or
less at every corner (`bias_startup`).

## 39 Arming pair in triode at its first bias

The unequal pair took its gates from the mid-point of the gain stage outputs, 0.94 V at tt, which
left the wider device 97 mV of V_DS (`.op` of the channel) and its gain near one, so a 56 mV lobe
did not trip it. The gates now return to `vcm`, 0.67 V, which leaves about 0.33 V.

## 40 Mirror output of the arming pair too slow to decide in the lobe

With 10 to 20 uA per side, the mirrors that turned the pair currents into one node slewed that
node by a few tenths of a volt per nanosecond near the trip, and the arming decision came after the
delayed comparator edge. A 100 uA five-transistor stage on the diode voltages replaced them.

## 41 Third arming gain stage wired with the wrong sign

The third pair was wired with its drains crossed against the first two, so the second lobe arrived
at the threshold pair with the polarity of the first. The drains now follow the first two stages.

## 42 Extracted biquad five times slower to simulate

Magic writes every finger as its own transistor, so the extracted biquad carried 602 PSP instances
against 33 in the schematic, and an 18 ns channel run took 113 s against 24 s. `layout/merge.py`
joins fingers with the same terminals, model and length into one instance with ng set, which
takes the run to 36 s. Note that the two netlists do not simulate alike. The merged biquad has 8 %
more gain at 200 MHz and 15 % more at 300 MHz than the one with one instance a finger (hand runs of
both netlists), so the extracted figures here are those of the merged netlist.

## 43 Start-up run stopped on floating metal of the drawn biquad

With the extracted biquad, `startup` stopped with a too small time step at tt and ff_cold near the
end of the supply ramp (`signoff run`, extracted biquad), with ngspice pointing at the ESD diodes on
`in`. The extraction holds twelve floating metal pieces of a few fF each, tied to ground only
through 1e15 ohm. `layout/merge.py` now ties them through 1 Gohm, and the run passes at every corner.
A wider PMOS in the comparator's first output inverter, tried to shorten the operating point at tt
from 17 s, moved the same failure between corners and was taken out.

## 44 Arming threshold moved by two to one over the corners

With the second-lobe path on the gm-tracking bias, the nominal threshold was 6.1 times the noise at
tt, 3.6 at ff_cold, 8.3 at ss_cold and 10.5 at ss_hot (`arming`, extracted biquad at tt and
ff_cold, schematic at ss_cold and ss_hot). Block runs of the arming path driven with the echo
shape show why. Its gain at 250 MHz runs from 5.5 (ss_cold) to 9.2 (ff_cold), because the
150 MHz low-pass follows the passive corner, and the trip of the unequal pair goes with absolute
temperature as planned (0.74 to 1.31 of tt). The noise at the comparator input, however, moves only
from 1.42 mV to 1.72 mV over the corners, because the chain gain is not flat, so a trip that goes
with temperature does not follow it. Not fixed. See doc/arming_attempts.md.

## 45 Seeded noise runs refused

The first `noise_edges` deck reseeded ngspice before each noisy run, and signoff refused it, because
a deck simulates one sample and only a row's samples draw seeds. The deck now holds ten trrandom
sources and switches on one for each run, so the ten noise records differ and repeat exactly.

## 46 Transient noise check of noise_edges read the wrong level

A check that compared the rms at the comparator input before the echo with .noise read 54 mV, 32
times too high, because the window ran into the leading edge of the 20 mA echo. On the small echo
alone it read 0.48 mV, 3.5 times too low, because a 2 ns window holds none of the noise below a few
hundred MHz. The check was taken out. The level is set from .noise by construction (white input
current times the root of the integral of Zt squared), and the bench prints that .noise level.

## 47 noise_edges and the arming seeds take most of CI

With ten noise sources held for 100 ps, `noise_edges` cost 823 CPU seconds at tt (`signoff sim`),
and the arming bench about 190 s a run for 44 runs. Held for 200 ps, which is still flat well past
the chain's 300 MHz, and with 15 ns runs, `noise_edges` costs 745, 530, 425 and 473 CPU seconds at
tt, ss_cold, ss_hot and ff_cold (`signoff sim`, one corner each). The bisection now takes six runs
over 100 nA to 3 uA, and each of its runs stops 1 ns after the corner's reference edge.

## 48 Input clamp over its bound without the stacked pair

Removing the stacked clamp pair at `in` let the 20 mA echo reach the vdd clamp sooner and cut the
walk from 256 ps to 244 ps at tt (`walk` deck with the extracted biquad). At ss_hot the walk stayed
at 261 ps and `in` rose 0.315 V above vdd, over the 0.3 V of `input_clamp`, because the single
clamp device then carries the whole echo. The stacked pair was kept (doc/walk_attempts.md, A8).

## 49 A faster front end made the middle echoes early

With the input device at L 0.18 um, the crossing spread at the biquad output fell from 616 ps to
513 ps at tt (`frontend`), but the walk rose to 286 ps at ss_cold and 259 ps at ff_cold (`walk`
deck), both on the schematic with the extracted biquad. The later stages still
pulled the 632 uA and 2 mA echoes early at ss_cold and ss_hot, and pulled 20 mA 240 ps early at
ff_cold, where the comparator's 16 MHz input coupling droops while the post-amplifier output sits
limited for about 4 ns. The change was not kept (doc/walk_attempts.md, A9 to A11).

## 50 Larger threshold devices doubled the threshold

Loads of 40/1 um and a second stage of 20/1 um, meant to lower the mismatch of the threshold pair,
raised the threshold from 5.0 to 10.1 times the noise at tt (`arming`, schematic with the extracted
biquad), because the decision on the
second lobe came too slowly for the delayed edge. Twice the width at twice the current kept the
speed but left the spread over the seeds as it was, so the matched pair at its first size was kept.

## 51 Time step too small at ff_cold

With the threshold pair, its loads and its second stage at twice the width and current, `function`
(schematic with the extracted biquad) at ff_cold stopped at 168 ns with a time step of 1.7e-24 s on the bench's 0.5 nH decoupling
inductor. The pair at its first size runs the same deck to the end with no edge error, so that size
was kept.

## 52 The comparator rests high at ff_cold

The first measurement of the window of D looked for a rising edge of the undelayed comparator
output before each crossing. At ff_cold that output rests high before an echo near the threshold,
so there is no rising edge and the measurement failed. The crossing is now the first falling edge
after 3 ns, and the 20 mA lobe is counted from 0.5 ns when no rising edge comes before it.

## 53 Resistor loads spread the arming threshold over the corners

With 12 kohm loads in place of the diode loads of the matched threshold pair, meant to raise its
gain over the offset of the second stage, the threshold rose to 8.8 times the noise at ss_hot and
fell to 3.7 at ff_cold (`arming`, schematic with the extracted biquad), against 6.0 and 4.6 with
diodes. The likely cause is that the pair's output level and gain then follow the rppd corner and
the temperature, while diode loads keep the gain near a ratio of two transconductances; this was
not probed. The diode loads were kept.

## 54 The biquad on the gm-tracking core alone made the walk worse at ff_cold

Run from the beta multiplier alone, the biquad tails fell to 91 uA at ff_cold and the 20 mA echo
crossed 47 ps earlier there, which raised the walk from 234 ps to 261 ps (`walk`, ff_cold,
schematic with the extracted biquad). A quarter of the tail current from the fixed reference
brought it back to 234 ps. The whole trial was not kept (doc/bias.md section 10).

## 55 A filtered biquad reference was kicked by its own tails

In the same trial, the new biquad NMOS reference first had the 5.5 kohm filter of `vbn`. The
limiting tails kick their shared gate on a 20 mA echo, and the walk at ff_cold was 248 ps with
1.35 pF and 240 ps with 5.4 pF, against 234 ps with the diode straight on the gate and no resistor
(`walk`, ff_cold, schematic with the extracted biquad). The diode alone was used.

## 56 Start-up stopped on a time step with small reference capacitors

In the same trial, 1.35 pF on each new biquad reference and no series resistor stopped `startup` at
ff_cold at 8.8 us with a time step too small at `ibias`, and a 1 kohm series resistor moved the stop
to tt at 10 us. With 5.4 pF the run passed at every corner, but the CMFB margin in `stab` fell by up
to 5.4 degrees (least 48.3 degrees at ff_cold, schematic with the extracted biquad). The cause of the
stop was not found.

## 57 A second operating point of the TIA gave a false transimpedance

In one `ac` run of the same trial at tt, the TIA settled with `in` at 0.50 V and its output at
0.85 V instead of both near 0.53 V, and the peak transimpedance read 15.9 kohm. The `ac` deck now
prints both levels after its operating point, and the measurement refuses a run where they differ
by more than 20 mV. On the present cells both read 0.535 V at tt (`ac`, schematic with the
extracted biquad).

## 58 A static TIA model left the input resonance too damped

The first channel model took the TIA as its static curves from the forced-`in` sweep with one lag on
the output. Its small-signal `in` peak was 505 ohm against 436 ohm on the transistors, its chain gain
at 250 MHz was 40 % high, and the walk curves differed by up to 102 ps (model bench runs by hand at
tt, schematic with the extracted biquad). The AC showed that the 6 pF input coupling of the biquad
loads the TIA output above 20 MHz, which the DC sweep cannot see. The output is now a Norton source
whose conductance is measured with a 0.2 mA load either way, loaded by the coupling capacitor and
resistor of the biquad, and each stage gain is taken from the AC of the loaded chain.

## 59 The model missed the slow edge of a small echo

With the front end and the limiting stages matched stage by stage, the 2 uA echo still crossed
about 80 ps early against the other levels. The stage-4 output crossed at the same time on the
model and the transistors, and the missing delay was in the converter to CMOS. Its pair and mirror
slew `bo` slowly, and its inverters are weak near their threshold, so a slow edge crosses late
(a 0.5 V/ns ramp at stage 4 reaches `tfast` 70 ps later than a 40 V/ns one, converter runs of the
`model` bench at tt, schematic).
The converter is now an integrator into `bo` and an inverter pull that falls off as the cube of
its overdrive, fitted to forced steps and ramps. A fit to steps alone gave a third of the ramp
dependence, so the ramps are in the fit.

## 60 A false path left the first synchroniser flop unconstrained

The first constraints of the flow declared `set_false_path -from [get_ports hit]`, and
`check_setup` then reported the D pin of `hit_meta` as an unconstrained endpoint (`flow` bench,
routed rearm_ctrl before the window was added), so the wire from
the port could have any length. The false path was replaced by `set_false_path -hold` and a
`set_max_delay -ignore_clock_latency` from `hit`, and `check_setup` is clean.

## 61 A half-period bound on hit hid the clocked paths

The first maximum delay on `hit` was 2.5 ns. The 1 ns input delay counts against it, so that path
set the worst setup slack (1.216 ns at the slow corner, `flow/flow.sh` on a scratch copy of the
RTL with an 8-bit window input, routed) and hid the clocked paths. The bound is now
one period, 5 ns, and the worst setup slack again comes from a clocked path.

## 62 The reset test counted unknown outputs as one

The first reset test summed four one-bit flags, so three unknown bits printed as one. A trial that
dropped the reset of `nhits` showed it. The test now counts the unknown bits with `$countones`, and
the same trial prints 3.

## 63 The first shot with a hit during rearm never met a rearm pulse

Its echoes were placed from a wrong rearm time, so none fell inside a pulse. A printout of the
predicted timeline put the second pulse at 75 to 85 ns, and the echoes now fall at 80.35 and
152.35 ns (inside the pulses) and at 85.35 and 160.15 ns (just after), so both lost and caught
echoes are checked.

## 64 A square-law inverter stalled the model on tiny time steps

The first converter of the model pulled its output with tanh(x) abs(tanh(x)). The model walk ran
at the 20 uA level with time steps of a few attoseconds near 7.12 ns and did not finish in two
minutes, with the default method and with gear (hand runs of the model at tt). A cube, tanh(x)^3,
has a smooth derivative through zero, and the same runs finish in seconds. The fit uses the same
cube law.

## 65 The model gave no operating point from a dead supply

The converter divides by `vdd`, and source stepping starts from 0 V, so the operating point went to
nan and every transient stopped with a time step too small (hand run of the model at tt). The
supply in that division is held at 0.1 V or more, which only acts during source stepping.

## 66 The transimpedance plot neared the size limit

The first `ac.png` of the datasheet was 57.8 kB, because eight antialiased curves of 401 points each
compress poorly. It is saved through a 64-colour palette, which brought it to 18 kB and drops the
software stamp, so reruns are byte-identical.

## 67 A broken run half rewrote the datasheet

On a copy of a run with one noise file removed, `walk.png` was rewritten before the error stopped
the generator. The generator now reads and checks every input, and the markers of the datasheet,
before it writes its first file.

## 68 The merged biquad was lighter than its layout

The finger merge of note 42 wrote one instance with ng, and the kit's model card divides the outer
fringe capacitance (cfrw) by ng, so PSP gave each merged device the fringe of one finger. Over the
biquad that left out 899 fF, which gave 12 % more peak transimpedance (19.95 against 17.80 kohm in
`ac` at tt) and moved the walk by +7 ps at tt and by -71 ps at ff_cold. The junction areas and
perimeters were not the cause, because PSP divides them by the finger count linearly. The merge now
writes one instance with m at the finger width and the mean areas and perimeters, which matches
Magic's one instance a finger within 2e-6 % in AC to 1 GHz (doc/extracted_netlist.md), and both
configurations simulate it.

## 69 signoff extract copied the merged netlist back

Once signoff/biquad.toml named the merged netlist as its own extraction, `signoff extract` on that
configuration copied the merged file to build/extracted/biquad.spice instead of writing Magic's,
and the merge then stopped on its `m`. Magic's netlist is now extracted through layout/extract.toml
into build/extracted/magic.

## 70 A copy of the sink device alone missed most of the clamp current

The first pull copied only `xmck` (A12 in doc/walk_attempts.md). At 20 mA the current that holds
`in` peaks at 9 mA in `xmfs`, 4 mA in the stacked pair and 1 mA in `xmck` (probe of the walk deck at
tt, schematic), so only the 20 mA echo was pulled and the walk stayed at 298 ps. The pull now copies
both `xmfs` and `xmck` at 1:14.

## 71 The pull had a dead zone below its threshold

With the charge node `pc` resting at 0 V, only 20 mA lifted it past the threshold of the pull
device, so 20 mA was pulled 223 ps early while 6.32 mA and 11.2 mA were not pulled at all (A13,
probe at tt). `pc` now rests on a replica of the pull device's gate.

## 72 A shallow crossing drooped early on every later coupling

The pull brings the biquad out of its limit late in the lobe, which leaves a shallow crossing, and
any coupling after the biquad then droops it early at ff_cold (20 mA 395 ps early with the
post-amplifier high-pass at 35 MHz, A14). The high-pass is relaxed to 17 MHz. The tail of the pull
sits near a cliff, because 450 uA instead of 420 uA moved 20 mA from 162 ps late to 237 ps early at
ff_cold (A20, A22).

## 73 Three couplings near 10 MHz held the comparator off after 20 mA

With the biquad at 20 MHz, the post-amplifier at 17 MHz and the comparator at 16 MHz, the
comparator input was still 12 mV off 95 ns after a 20 mA echo, and `echo` gave 244 ps at ss_hot
(A16). The comparator's first two couplings are at 24 MHz and the pull leaks in 2.6 ns, which gave
89.8 ps (A19).

## 74 Start-up stopped with some sizes of the pull tail

`startup` stopped on a too small time step at the end of the supply ramp at tt and ff_cold with a
450 uA tail and at tt with 400 uA. The tail gate is fed from `vbn` through 10.5 kohm and 1 pF and the
tail is 420 uA, with which `startup` runs. The stop comes and goes with the tail size, so it looks
numerical, and its cause was not found.

## 75 The arming comparator's own offset set the seed spread

A ten-seed bisection with mismatch in one block at a time gave 9.5 % sigma from `acomp` alone, 0.8 %
from `tcomp` and 11.0 % from every block (doc/arming_spread). A DC sweep of the comparator put 7.0 %
of its 22 mV trip in the five-transistor second stage and 3.8 % in the pair. A fourth gain stage
raised the trip and a second stage of four times the area cut its offset to 1.56 mV sigma.

## 76 Every vbg tail copied the offset of one small diode

The gain from `in` to the threshold pair spread by 5.6 % over 20 seeds with mismatch in the bias
block alone, because every vbg tail mirrors `xmg6` and six of their gains multiply. `xmg6` is now
eight units wide, which leaves 3.5 %. Seed 4, the lowest at every corner, owes 3.4 % of its gain
to `xmg6` and 2.2 % to the core PMOS mirror (doc/arming_spread/prefix_tt_seed4.txt).

## 77 Four DC-coupled arming stages compressed by seed

With four DC-coupled gain stages, the first stage's offset, amplified 24 times, compressed the last
stage differently for each seed (ff_cold seeds 4.57 to 7.17). Stage 3 is now coupled to the
mid-point of the stage 2 outputs, which cost about 22 % of the gain, and the trip was set again.

## 78 The arming decision raced D

At the threshold the decision met D within 0.1 to 0.26 ns, so the bisection finds where the race is
lost rather than where the trip is crossed. With 13 um ramps D left 0.8 to 1.1 ns of margin, but
`noise_edges` then gave two edges more than 1 ns early at tt, so the ramps are 11 um again. At tt
the decision comes 2.79 ns after the crossing for an echo at 1.05 times the threshold and 2.01 ns at
twice the threshold, so no single D meets both the window and the early-edge bound there.

## 79 The offset bench ended before the delayed edge

`tcomp_offset` stopped at 15 ns, and once D was lengthened the delayed edge came at 15.03 ns at
ss_cold, so every seed failed. The deck now runs to 17 ns.

## 80 Two more comparator stages lost the operating point for some seeds

Fifth and sixth limiting stages cut the 2 uA lateness by 21 to 44 ps (A25, A27), but with their
gates on the outputs ahead no operating point was found at ss_cold for some mismatch seeds, and
with couplings ahead of them seed 9 of `tcomp_offset` still failed there. The four-stage cell was
kept, and the six-stage one stays in the history (commit 55ba5b7).

## 81 Start-up stopped on a time step at the end of the supply ramp

With the biquad merged by m and the arming changes, `startup` stopped with a too small time step
at the corner of the linear vdd ramp, at 10 us at tt and at 8.8 us at ff_cold, with ngspice pointing
at `ibias` or at the pad's ESD diodes (`signoff sim startup`, with and without the clamp pull). The
bias, acomp or tcomp cells of the second cut each gave the same stop, and a ceiling of 12, 15 or 20
ns on the time step, a shunt of 1e12 ohm on every node or a 20 us ramp moved it from one corner to
another, so the stop is numerical and comes from the ramp's corner rather than from one device. The
supply now rises as an exponential with a 2.5 us time constant (98 % at 10 us), which has no
corner, and the run completes with every node checked at its operating point at 100 us. A 20 us
linear ramp also left the TIA output 8 mV above its bound at ss_cold at 100 us, because the 100 nF
on `vbl` then had 10 us less to charge.

## 82 The pull raised the input noise of one seed and left the model behind

With the clamp pull in the cells (commit 15d9d8c), `walk` was 112, 67, 121 and 150 ps, but two
rows that were met would have been missed. Seed 6 of `arming` at ff_cold read 129 nA of input noise
against 78 to 79 nA for seeds 1 to 5 and 7, at the same threshold, so its threshold fell to 3.01
times the noise (`signoff sim arming --samples 10` at ff_cold, stopped after seven seeds). The pull
device rests at about 40 uA on a replica of its own gate, so its tail and the replica's noise reach
the biquad input through the 2 pF coupling, and mismatch moves that rest. Why one seed gives 64 %
more noise, and not a spread, was not found. The Verilog-A model, given the pull and a gate-return
state of its own (R41), came to 60.5 ps against the 40 ps of `model_walk` at tt, from 178.7 ps
without them. The pull was therefore taken out of the cells with the post-amplifier high-pass (back
to 70 MHz) and the comparator couplings (back to 16, 16, 4 and 4 MHz), and stays in the history
(commits 535b22a, 15d9d8c) with its study and its attempts A12 to A29. The model's pull state was
not brought into the model of this release, whose cells have no pull.

## 83 Two arming seeds at ss_cold found no operating point

In the CI run of commit 40dc472, seeds 3 and 10 of `arming` at ss_cold gave no threshold. The
transient operating point of the whole channel failed with a too small time step for seed 3, and
seed 10 reached the top of the bracket with no edge recorded, while the other 38 seeds lie in 4.45
to 6.01 times the noise. The comparator with six stages had shown the same failure at ss_cold for
other seeds (note 80). Which block loses its operating point under those mismatch draws was not
found, so the arming row stays in signoff/pending.

## 84 Walk fails at ff with 105 C

With ff devices and bcs passives at 105 C the walk fails far over the limit, at 1.32 V and at
1.08 V; no sign-off corner is fast and hot. This case was not among the project's runs. The cause
read from it: behind the timing comparator's 16 MHz coupling ahead of stage 2, a 20 mA echo droops
while its large lobe holds stage 1 limited, so it crosses far earlier there than at the comparator
input. No fix is in this release; the walk row stays in signoff/pending.

## 85 Arming threshold under 4 at ff, 1.32 V, 105 C

At ff, 1.32 V, 105 C with bcs passives the arming threshold lies under 4 times the noise, nominally
and with mismatch, so the channel arms on noise. This case was not among the project's runs. The
cause read from it: the output of the arming comparator's 5T second stage (`cmpz`) rests high and
the inverter behind it is half on, so a small lift of `cmpz` sets the latch before the threshold
pair crosses. No fix is in this release; the arming row stays in signoff/pending.

## 86 The start-up time in the TIA comment was wrong

cells/tia.spice said that `xmsud` charges the 100 nF within 20 us of power-up. With the supply
rising as 1 - exp(-t / 2.5 us), the TIA output at 100 us still stands 13.6, 139, 44 and 4 mV above
its operating point at tt, ss_cold, ss_hot and ff_cold (`startup`, one bench a corner, cells of
commit bbda535, schematic with the extracted biquad). At ss_cold a 20 uA echo at 100 us comes 16.6
ps early and from 200 us within 1 ps of its settled time (the `startup` deck with the echo added,
same cells). At ss_cold echoes within 50 us of the end of a 50 us supply ramp are timed early by
most of the walk limit; that case was not among the project's runs. The `startup` row reads nodes in wide windows at 100 us and cannot show this. Fix: the
claim was withdrawn, and datasheet section 3 gives the start-up time; `startup_time` in
signoff/pending.

## 87 False edges on a supply without on-chip decoupling

Every bench drives `vdd` and `vss` stiffly. On bond wires (1 nH and 0.2 ohm each) without on-chip
decoupling, a 20 mA echo and a 10 uA echo 100 ns later give a false `tout` edge after `rearm`
clears `tout`, and the 10 uA echo is lost. This case was not among the project's runs. The cause
read from it: when `tout` falls its 2 pF load discharges through `vss`, the rails ring, and the
arming and timing paths fire on that ring once the latches are released. No fix is in the cells;
datasheet section 3 states the supply condition, and `supply_bondwire` is in signoff/pending.
