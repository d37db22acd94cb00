.. --------------------------------------------------------------------------
.. design_review.rst
.. Review findings of the architecture and their cover
.. --------------------------------------------------------------------------

=================================
bazxing architecture review table
=================================

1 Findings
==========

The architecture was reviewed before design by reviewers who had no part in it, and a second
reading of the plan and specification added cases S1 to S3. Each finding is listed with its failing
case, severity, fix, and the bench or test that covers it. Where that bench has not been run at
every corner, the table says so. The failing cases are hand calculations from reading the plan,
not simulations. Figures in the last column are from the schematic and name their run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - Arming levels taken from the AC peak: a 2.5 ns echo keeps 0.3 of the peak transimpedance in
       its first lobe, so the planned threshold was only 1.6 to 1.9 sigma of the noise
     - high
     - Levels from the pulse response, an arming path with its own coupling and a gain near 8, a
       threshold set by a device ratio in the pair
     - ``arming`` bench at every corner with ten seeds (``signoff run``)
   * - R2
     - Noise arms the channel, which a noiseless transient cannot show
     - high
     - Low-pass near 120 MHz in the arming path
     - ``arming`` prints ``false_arm_per_us`` from .noise as an estimate, held by the project's
       row ``false_arming`` (at most 0.1 per us), which is unmet and listed in signoff/pending
   * - R3
     - Upper -3 dB frequency above 350 MHz with a 0.8 GHz TIA core pole and a 380 MHz biquad
     - high
     - Core pole of 1.6 GHz or more, biquad at 220 MHz and Q 0.7, bandwidth from the whole cascade
     - ``ac`` at every corner
   * - R4
     - Front-end walk at 20 mA bounded by the swing at ``in``: a thin-oxide input is 0.3 to 0.5 ns
       late
     - high
     - Signed walk budget and a clamp study before sizing
     - Clamp study in doc/clamp_study, ``walk`` at every corner. The walk row is met at ss_cold
       and ff_cold and missed at tt (278 ps) and ss_hot (268 ps) in the whole ``signoff run`` on the schematic,
       and is listed in signoff/pending
   * - R5
     - Band-limiting after the clamp moves large echoes by a different amount than small ones
     - high
     - Biquad input transconductor limits before the integrators, crossing-spread target of 40 ps
     - ``frontend`` bench (TIA and biquad with five echoes, a stretch row printed at every corner)
       and ``walk``
   * - R6
     - Clamp current left to the ESD diodes, whose voltage moves with the corner
     - high
     - The CS device sinks the positive lobe with ``in`` below vdd + 0.3 V
     - Project row ``input_clamp`` on ``walk.in_over_vdd_20m_v`` at every corner (met, at most
       0.29 V at ss_hot in the whole ``signoff run`` on the schematic)
   * - R7
     - No tail headroom in the second post-amplifier pair behind followers
     - high
     - Second pair driven from the first pair's drains, followers only at the output
     - Post-amplifier block bench at ss_cold, ``startup`` at every corner
   * - R8
     - Start-up not shown, and the 100 nF at ``vbl`` stays at 0 V for tens of microseconds
     - medium
     - ``startup`` bench of 100 us from 0 V with every operating point and both latches checked
     - ``startup`` at every corner
   * - R9
     - Input capacitance and biquad noise under-budgeted
     - medium
     - Budgets of 1 pF and 3.5 mA
     - ``ac`` and ``power``
   * - R10
     - Arming staircase dominates CI time
     - medium
     - Bisection in eight runs
     - CI time printed by .ci/run
   * - R11
     - Which peak sets SNR 12
     - medium
     - The largest excursion sets the SNR
     - ``precision`` prints ``snr``
   * - R12
     - TIA loop with two unity-gain crossings
     - medium
     - Margin taken at both crossings
     - ``stab`` prints the margin at each crossing
   * - S1
     - At a threshold of 4 to 7 times the input noise, the lobe at the arming pair is only 2 to 3
       sigma of that node's own noise, so noise arms the channel several times per microsecond
     - high
     - Not fixed in the first cut. A filter matched to both lobes, with the timing edge delayed
       until it decides, is the suggested remedy
     - Project row ``false_arming``, unmet and listed in signoff/pending
   * - S2
     - Timing comparator offset moves the 2 uA crossing by about 130 ps at 3 sigma, and the walk
       bench had no mismatch
     - high
     - Stage 1 of the comparator is coupled to stage 2 through cap_cmim, so only the later stages'
       offset (1.65 mV sigma at the input, from seeded runs of the comparator block bench on the
       schematic) remains
     - ``make walk-mismatch`` (ten seeds at every corner, doc/walk_mismatch.md), unmet and listed
       in signoff/pending as ``walk_mismatch``
   * - S3
     - An echo that arms after its crossing gives a late edge instead of none
     - high
     - The arming latch sets only while the timing comparator output is high, and the threshold
       is bisected on a correctly timed ``tout`` edge
     - ``arming`` prints ``late_edges`` for echoes of 1.05, 1.4 and 2 times the threshold, held by
       the project's row ``late_edges``

2 Review of the first cut and of the revised plan
=================================================

The first transistor cut and then the revised plan were reviewed as in section 1 (R13 to R25). The
covers below name the run that holds each finding. Figures come from one whole ``signoff run
signoff/bazxing.toml`` of this cut on the schematic with the extracted biquad (fingers merged,
design failure note 42) at the four locked corners, listed tt, ss_cold, ss_hot, ff_cold, unless
another run is named. README section 1 names the run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R13
     - Arming threshold moves with the corner, and its seeds were drawn at tt only
     - high
     - Seeds at every corner in the lock, arming gain on a bias whose gm tracks the load resistors,
       and a trip that follows the supply (attempt 9 of doc/arming_attempts.md)
     - ``arming`` with ten seeds at every corner. Not met: see README section 1 for the seeds at
       each corner. The corners now span 1.31 to 1 against 3 to 1 before, and one seed falls under
       4 at tt and ff_cold, so the row stays in signoff/pending
   * - R14
     - Arming trip comparable to the pair's offset
     - high
     - Matched pair of 60 um with diode loads and no positive feedback. Its reference gate is
       lifted by a resistor from vdd, a trip of about 20 mV at tt
     - ``arming`` seeds: about 10 % sigma at one corner, about 2 mV at the pair. Doubling the pair, its loads and its
       second stage left that spread as it was (attempt 9d), so it does not come from the pair
   * - R15
     - Timing comparator offset of 1.65 mV sigma breaks walk under mismatch
     - high
     - Couplings ahead of stages 2, 3 and 4
     - ``tcomp_offset`` block bench, seeds 1 to 10: 0.18, 0.13, 0.20 and 0.18 mV sigma
       (doc/tcomp.md). The walk with ten seeds is ``make walk-mismatch`` (doc/walk_mismatch.md),
       not a CI row, for its CPU time
   * - R16
     - False arming bound, first lobe at 0.25 sigma per unit of threshold
     - high
     - Arming on the second lobe through a 120 MHz coupling and a 150 MHz low-pass, tout delayed by D
     - doc/arming_filter (study on ``precision`` runs) and ``arming_late``, which prints the Rice
       estimate and the ideal-filter bound at every corner. The project's row ``false_arming``
       is missed at every corner (7.4, 1.4, 1.0 and 17.9 per us), and the ideal filter gives 11.3,
       0.82, 0.61 and 28.7 per us at the same thresholds. Scaled by Rice's formula, even the ideal filter
       reaches 0.1 per us only at about 6.7, 6.9 and 7.1 times the noise (ss_hot, tt, ff_cold),
       at the top of the arming window or above it
   * - R17
     - Walk rests on a cancellation in the post-amplifier
     - high
     - Four attempts at ``in`` (doc/walk_attempts.md, A8 to A11), none kept. The clamp study
       bounds the 20 mA lateness at ``in`` at 286 ps to 591 ps for any input circuit within the
       allowed swing, so the compensation stays large
     - ``walk``: missed at tt and ss_hot (README section 1), listed in signoff/pending
   * - R18
     - Transimpedance spread of 2.6 to 1
     - medium
     - gm-tracking bias for the post-amplifier and the arming gain stages
     - ``ac``: 19.96, 20.13, 14.37 and 24.74 kohm peak transimpedance. The spread is now 1.7 to 1,
       against ± 15 % planned. The biquad on a gm-tracking bias gave ± 24.5 % and was not kept
       (doc/bias.md section 10). Listed as ``flat_gain`` in signoff/pending
   * - R19
     - Window of the delay D
     - medium
     - D from a ramp of rppd and cap_cmim, about 2.5 ns at tt
     - ``arming_late`` and ``walk`` print D, the decision on the smallest echo that arms and the
       first lobe of 20 mA at every corner (doc/tcomp.md section 4) and crossed corner
       (doc/crossed_corners.md section 4). The decision meets D within 0.2 ns at every corner,
       because the threshold is where it does, and the 20 mA lobe outlasts D by at least 2.5 ns
   * - R20
     - Results tables that hide corners
     - medium
     - Every row at every corner, nominal and over its seeds
     - README section 1 and signoff/pending
   * - R21
     - No MOS delay fits the window of D
     - high
     - D is a ramp time set by rppd times cap_cmim, the MOS share moves it by +4 % and -5 %
     - ``tcomp_offset`` at every corner and the three crossed corners (doc/tcomp.md, the cell
       before D was lengthened), and ``noise_edges``: no early edge at any corner in runs of the bench alone (``signoff sim`` at each corner, ten noise records each for 20 mA and for twice the nominal threshold)
   * - R22
     - A trip that rises with temperature fails unless the chain gain is flat
     - high
     - The trip no longer goes with temperature. The noise at the comparator input follows the
       supply within 4 % over the corners, so the trip follows the supply (attempt 9)
     - ``arming`` at every corner with its seeds (README section 1), ``arming_late`` for the
       noise at the comparator input
   * - R23
     - The late-edge window flags correct edges once D is added
     - high
     - Edges judged against a reference edge of the same corner (a 2 uA echo in ``arming`` and
       ``arming_late``, the delayed comparator edge in ``function`` and ``echo``)
     - ``function`` (0 edge errors at every corner) and ``late_edges``
   * - R24
     - Four walk levels miss the extremes
     - medium
     - The walk deck keeps all nine levels, shortened to 14 ns a level
     - ``walk`` nominal in CI, ``make walk-mismatch`` with ten seeds at every corner
       (doc/walk_mismatch.md), about 7,400 CPU seconds and therefore outside CI
   * - R25
     - The walk budget did not add up
     - medium
     - Comparator offset within 0.25 mV sigma at every corner
     - ``tcomp_offset`` as in R15, and doc/walk_mismatch.md

3 Review of the second cut
==========================

The second cut was reviewed from a clean-clone CI run, a fresh clone tried as a new user would, and
a reading of the code (R26 to R41). The rows below cover the findings that the third cut's walk and
arming work answers. R31 to R35 and R41 (model, logic bench, flow timing, biquad matching, records)
belong with the drawn TIA and bias and the model work, and are not listed here yet. Unless a row
names another run, its figures come from ``signoff sim`` runs of one bench at one corner on the
cells of this release, schematic with the extracted biquad, listed tt, ss_cold, ss_hot, ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R26
     - ``make typical`` fails on a fresh clone, because nothing builds the extracted biquad first
     - high
     - Every target that runs a channel bench depends on the merged netlist, and ``.ci/run`` runs
       ``make typical`` before ``make test``
     - ``.ci/run`` on a clean clone
   * - R27
     - The channel simulated the merged biquad and the block sign-off Magic's netlist, 19.95 against
       17.80 kohm of peak transimpedance at tt
     - high
     - The kit's model card divides the outer fringe capacitance by ng, so a merged instance with ng
       lost 899 fF over the biquad. The merge now writes m at the finger width, and both
       configurations simulate it (design failure note 68)
     - doc/extracted_netlist.md: within 2e-6 % of Magic's netlist in AC to 1 GHz
       (layout/compare_netlists.py), ``biquad_stab`` and ``ac`` at tt on both netlists,
       tests/test_merge.py
   * - R28
     - A noise sweep cut at 1 GHz integrates to 0.316 of its value with no error
     - high
     - The band integration refuses a sweep that does not span 1 MHz to 10 GHz
     - tests/test_post.py on tests/cases/noise_flat_truncated.txt
   * - R29
     - The arming threshold spreads by about 20 % over the seeds
     - high
     - A contribution table found 9.5 % sigma in the arming comparator's own second stage and 5.6 %
       in the vbg diode that every arming stage copies. A fourth gain stage, a second stage of four
       times the area and an eight-unit diode cut the sigma to 5.4 % at tt (design failure notes 75
       to 77). The 4 % of R39 is not reached
     - doc/arming_spread (spread.py, gain.py, offset.py, tables at tt), ``arming`` with ten seeds
       at every corner in CI
   * - R30
     - The walk rested on a high-pass pull that moved with the passive corner
     - high
     - A saturating pull from copies of the input clamp currents was built and gave 112, 67, 121
       and 150 ps (commit 15d9d8c), but was taken out again, because one arming seed read 64 %
       more noise with it and the model row was missed (design failure note 82). The walk of this
       release still rests on the 70 MHz high-pass
     - ``walk`` at every corner (``bazxing:spec:walk`` in signoff/pending), doc/walk_attempts.md
       A12 to A29, doc/clamp_study/pull_study.py
   * - R36
     - A low resting level makes 20 mA later
     - high
     - `in` keeps its rest near 0.53 V, and the pull was placed after the TIA, where the ideal
       study put it
     - ``walk`` prints the lowest `in` on the return lobe: -0.11, -0.19, -0.23 and -0.01 V
   * - R37
     - A gate that follows `in` could exceed 1.65 V
     - high
     - No coupled gate is used, and the largest gate that follows `in` is `in` itself
     - ``walk`` prints ``gate_max_v``: 1.42, 1.34, 1.37 and 1.37 V. A 200 mA echo, outside the
       specified range, takes `in` to 2.17 V (doc/large_echo.md)
   * - R38
     - Magic's netlist would break the CPU budget
     - high
     - The m merge simulates at the speed of the former ng merge, 41 against 126 CPU seconds for one
       ``ac`` run at tt (doc/extracted_netlist.md)
     - ``.ci/run`` prints its CPU seconds
   * - R39
     - A trip of ten times the pair's offset leaves the seeds too wide
     - medium
     - The trip is about 27 times the offset of the pair and the stage behind it
     - ``arming`` with ten seeds at every corner. The threshold's sigma from all sources was 5.4 %
       at tt (doc/arming_spread) against 4 %, because the common vbg error still adds 3.5 %
   * - R40
     - The walk budget had no margin
     - medium
     - 190 ps nominal at every corner, not reached in this release (R30)
     - ``walk`` at every corner. ``make walk-mismatch`` was not run on this release
   * - R42
     - The documents held walk and arming at every corner, start-up within 20 us and rows on any
       supply
     - high
     - They state the failures at ff with 105 C, the start-up time and the stiff supply
     - signoff/pending, README, doc/results.md, datasheet
