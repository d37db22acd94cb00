# bazxing

bazxing is a lidar receiver channel in IHP SG13G2. It turns the current echo of an external APD,
from 2 uA to 20 mA with a 2.5 ns FWHM, into one rising CMOS edge for an off-chip time-to-digital
converter, without gain control. An off-chip 250 nH inductor and the input capacitance form a
parallel resonator near 250 MHz, so each echo becomes a damped sine, and the first zero crossing
after its first lobe is the timing point whatever the amplitude. The channel runs from 1.2 V
(1.08 V to 1.32 V) over -40 C to 105 C on sg13_lv devices, rppd resistors and cap_cmim capacitors.

```
 bench                 chip
 APD 1 pF, echo ──► in ─► TIA ──Cc──► biquad ─► post-amp ─┬─Cc─► timing comparator ─► delay D ─┬─► latches ─► tout
 L 250 nH in to vbl    vbl ◄ dummy TIA ─Cc─┘               └─Cc─► gain, CR-RC, arming pair ──────┘  ▲
 100 nF at vbl         ibias ─► fixed and gm-tracking bias               rearm_ctrl (RTL) ───────────┘ rearm
```

## 1 Results

The tables below give each row at the four sign-off corners, with the nominal figure and, where
seeds run, the range over the ten seeds. They come from the whole `signoff run signoff/bazxing.toml`
of `.ci/run` on a clean clone of commit 40dc472 (11,687 CPU seconds user and 88 s system for the
tests and sign-off, 214 s for `make typical`, 35 minutes on 8 cores shared with other runs). Every
block is schematic with estimated wire loads except the biquad, which is drawn and simulated
extracted, with its fingers merged by m.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| function (edge errors) | 0 | 0 | 0 | 0 | 0 | met |
| walk, 2 uA to 20 mA | at most 250 ps | 251.1 ps | 259.1 ps | 263.8 ps | 153.0 ps | missed, listed in signoff/pending; fails far over the limit at ff with 105 C, at 1.32 V and at 1.08 V |
| input noise (estimate) | at most 130 nA | 91.4 nA | 77.6 nA | 118.4 nA | 74.9 nA | met |
| upper -3 dB frequency | 200 to 350 MHz | 288 MHz | 283 MHz | 282 MHz | 300 MHz | met |
| arming threshold over noise, ten seeds | 4 to 7 | 4.58 to 5.45 | 5.07 to 5.95 (8 seeds) | 5.22 to 6.01 | 4.45 to 5.31 | not signed off: seeds 3 and 10 at ss_cold give no value, listed in signoff/pending; fails at ff, 1.32 V, 105 C, under 4 nominally and with mismatch, so the channel arms on noise there |
| precision at SNR 12 (estimate) | at most 120 ps | 93.3 ps | 92.0 ps | 92.1 ps | 93.5 ps | met |
| 10 uA echo 100 ns after 20 mA | at most 100 ps | 14.4 ps | 2.8 ps | 40.3 ps | 21.6 ps | met |
| power | at most 25 mW | 18.97 mW | | | | met |
| TIA phase margin, both crossings | at least 45 deg | 96.1 | 95.5 | 97.6 | 94.5 | met |
| CMFB phase margin | at least 45 deg | 61.6 | 60.2 | 71.2 | 56.4 | met |
| start-up, nodes off their operating point | 0 | 0 | 0 | 0 | 0 | met |
| model against transistor walk (Verilog-A model fitted to the blocks, best constant offset) | at most 40 ps | 30.4 ps | | | | met |
| logic testbench failures (RTL in Icarus, 5955 checks) | 0 | 0 | | | | met |
| outputs x or z after reset (RTL in Icarus) | 0 | 0 | | | | met |
| setup slack, slow and fast (routed rearm_ctrl, 5 % derate) | at least 0 ns | 2.676 ns slow, 3.490 ns fast | | | | met |
| hold slack, slow and fast (routed rearm_ctrl, 5 % derate) | at least 0 ns | 0.294 ns slow, 0.124 ns fast | | | | met |
| violations after detailed routing | 0 | 0 | | | | met |

The stretch rows are printed and gate nothing. The transistor walk at tt is 251 ps against 150 ps,
and the model's walk from 2 uA to 50 mA is 438 ps against 250 ps. Both are missed.

The project adds rows of its own, which the same run holds.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| false arming, Rice estimate at the threshold pair | at most 0.1 per us | 6.35 | 1.32 | 1.32 | 12.7 | missed, listed in signoff/pending |
| late `tout` edges, echoes of 1 to 2 times the threshold | 0 | 0 | 0 | 0 | 0 | met |
| early `tout` edges with input noise, ten seeds each | 0 | 0 | 0 | 0 | 0 | met |
| `in` above vdd for a 20 mA echo | at most 0.3 V | 0.223 V | 0.265 V | 0.286 V | 0.054 V | met |
| crossing spread at the biquad output (stretch) | at most 250 ps | 633 ps | 521 ps | 652 ps | 615 ps | missed, printed only |

The walk with 2 ns and 3 ns echoes, the ends of the product's pulse range, is a make target outside
CI (`make walk-width`, doc/walk_width.md, cells of this release): 169 and 208 ps at tt and 205 and
290 ps at ss_hot for 2 ns and 3 ns. The 3 ns echo at ss_hot is over the limit.

Everything that is missed is listed in signoff/pending, which CI prints. doc/results.md gives every
row at every corner from the same run. doc/datasheet.md is the datasheet made by `make datasheet`
from the second cut's CI run of 7a1025d and was not regenerated for this release. The drawn biquad
is signed off on its own in `signoff run signoff/biquad.toml` of the same CI run, now on the same
merged netlist as the channel: zero DRC errors, an LVS match and its CMFB margin met at every corner,
and its planted fault caught. The three circuit and logic faults of the channel are caught in that
run too. signoff/tia.toml and signoff/bias.toml hold the locked rows of the TIA and the bias, which
are not drawn yet, and stay open. A second clean-clone `.ci/run`, of commit 1ed4a8d with nothing else running, passed in
1,822 s wall and 10,861 CPU seconds for the whole run, under the 11,000 aimed at, with the same
verdicts.

## 2 Use

Two commands are enough to start:

| command | what it does |
|---|---|
| `make typical` | runs the whole channel at tt and prints walk against input at 2 uA, 20 uA, 200 uA, 2 mA and 20 mA |
| `make test` | runs the measurement tests (pytest), then `signoff run` on each configuration in signoff/ |

Other targets are listed below.

| target | what it does |
|---|---|
| `make tables` | gm/ID and delay tables of sg13_lv devices in tables/ |
| `make corners` | the walk bench at every corner, written to doc/corners.md with any failure |
| `make layout` | draws the biquad (layout/biquad.py), signs it off with DRC, LVS and extraction, merges its fingers and reruns the channel |
| `make model` | the `model` bench at tt: block runs, the fit of the Verilog-A model, and its walk against the transistors, printed as a table |
| `make model-records` | the fitted model for 2, 2.5 and 3 ns echoes up to 50 mA, written to doc/model_records.md |
| `make logic` | the self-checking testbench and the reset test of rearm_ctrl in Icarus |
| `make flow` | the stock OpenROAD flow of rearm_ctrl with its slacks at the slow and fast corners, and doc/flow_layout.png |
| `make datasheet` | the generated tables and plots of doc/datasheet.md from the last whole `make signoff`, which it runs first when there is none |
| `make walk-mismatch` | the walk bench with ten mismatch seeds at every corner, written to doc/walk_mismatch.md |
| `make walk-width` | the walk bench with 2 ns and 3 ns echoes at tt and ss_hot, written to doc/walk_width.md |
| `make large-echo` | the channel at tt with 50 mA and 200 mA echoes, recorded in doc/large_echo.md |
| `make crossed` | the channel benches at the crossed corners of benches/crossed.toml, recorded in doc/crossed_corners.md |
| `make rtl` | the rearm_ctrl co-simulation object |

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, OpenVAF, Yosys, OpenROAD and
OpenROAD-flow-scripts under `FLOW_HOME`, KLayout with its Python module, the IHP SG13G2 kit under
`PDK_ROOT`, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off tool of this
machine. `signoff run` simulates every bench at every corner,
draws the mismatch seeds, checks the drawn biquad, and holds each figure to the specification's
limits. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the list of open items in signoff/pending.

## 3 Blocks

Each block is one hand-written SPICE subcircuit in cells/, with the reason for each size beside the
device. The table gives each block with its own result note where it has one.

| cell | function | note |
|---|---|---|
| `tia` | main and half-scale dummy shunt-feedback TIA, CS gain stage, rppd feedback with diode-connected clamp devices, an input clamp that follows vdd, kit ESD diodes at `in` | doc/clamp_study |
| `biquad` | fully differential gm-C low-pass, degenerated pairs, two CMFB loops, cap_cmim input coupling, drawn | doc/biquad_layout.png |
| `postamp` | 70 MHz input coupling, two resistor-load pairs on the gm-tracking bias, output followers | doc/bias.md |
| `tcomp` | timing comparator of four limiting stages with couplings ahead of stages 2, 3 and 4, buffer, and the delay D as a ramp of rppd and cap_cmim | doc/tcomp.md, doc/small_end.md |
| `acomp` | arming path (120 MHz coupling, four gain stages on the gm-tracking bias with a coupling ahead of the third, 150 MHz low-pass, matched pair with diode loads and a trip from the supply), arming and output latches, `tout` driver | doc/arming_attempts.md, doc/arming_spread |
| `bias` | fixed references `vbn` and `vbp` from the 100 uA `ibias`, and the gm-tracking reference `vbg` with its start-up and an eight-unit output diode | doc/bias.md |
| `bazxing` | top level with ports `in`, `vbl`, `ibias`, `rearm`, `tout`, `armed`, `vdd`, `vss` | |

`rtl/rearm_ctrl.sv` clears the latches after reset and start, and rearms them two synchroniser
cycles plus a holdoff of ten 200 MHz cycles after each `tout` edge, for as long as a listening
window of `window` cycles after `start` is open. It counts the echoes of a shot up to seven. The
benches run it inside ngspice through d_cosim with Icarus, and it goes through the stock OpenROAD
flow (doc/logic.md, doc/flow.md).

`model/bazxing.va` is the Verilog-A model of the timing path, fitted to block runs of these cells at
tt by the `model` bench (doc/model.md). doc/datasheet.md is the datasheet of the channel.

The drawn biquad is shown below (doc/biquad_layout.png, generated by layout/plot.py from the GDS).

![biquad layout](doc/biquad_layout.png)

## 4 What was found

Each failure met on the way has a short note in doc/design_failures.md. The walk and arming
attempts are in doc/walk_attempts.md and doc/arming_attempts.md.

The third cut set out to change what the walk and the arming threshold rest on. The arming
change is in the cells, and the walk change was built, measured and then held back.

- A pull taken from the input clamp itself was built in the TIA. Copies of the currents that hold
  `in` on a large echo charge a node that leaks in 2.6 ns, and a saturating tail lowers the dummy
  TIA output, which the biquad takes as its other input. The ideal study came first
  (doc/clamp_study/pull_study.py, both input limits): without saturation a 50 mA echo crossed
  inside its own first lobe, so the tail sets a ceiling. With the post-amplifier high-pass relaxed
  to 17 MHz and the comparator couplings at 24, 24, 6 and 6 MHz, the walk fell to 112, 67, 121 and
  150 ps at tt, ss_cold, ss_hot and ff_cold (`walk`, one bench a corner on the cells of commit
  15d9d8c, schematic with the extracted biquad). It was taken out again before this release,
  because one mismatch seed at ff_cold then read 64 % more input noise and an arming threshold of
  3.0 times the noise, and because the channel model with a pull state of its own reached only
  60.5 ps against the 40 ps of the model row (design failure note 82). The pull over-corrected at
  two crossed corners and with 3 ns echoes as well (doc/crossed_corners.md section 5,
  doc/walk_width.md). Its attempts are A12 to A29 in doc/walk_attempts.md.
- The small end, 2 uA against the earliest level, was split by block (doc/small_end.md). Most of it
  sits in the comparator's output buffer. Two more limiting stages cut it by up to 44 ps but lost the
  operating point of some seeds at ss_cold, so they were not kept.
- A contribution table of the arming threshold, with mismatch in one block at a time
  (doc/arming_spread), found the seed spread in the arming comparator's own second stage (9.5 %
  sigma from `acomp` alone) and in the one small diode that every vbg tail copies (5.6 %). A fourth
  gain stage behind a coupling, a second stage four times larger and an eight-unit diode cut the
  sigma to about 5.4 % at tt, against the 4 % aimed at.
- The merged biquad netlist had lost 899 fF of fringe capacitance, because the kit's model card
  divides the outer fringe by ng. The merge now writes m at the finger width, matches Magic's
  netlist within 2e-6 % in AC to 1 GHz, and both the channel and the biquad's own sign-off simulate
  it (doc/extracted_netlist.md). The peak transimpedance fell by 11 % with it. The schematic cells
  still write ng, so each lacks 178 to 315 fF of fringe (`schematic_fringe` in signoff/pending)
  until it is drawn.
- A noise sweep that stops short of 10 GHz is now refused instead of integrated, and `make typical`
  builds the extracted biquad it needs, so it runs on a fresh clone.

- The clamp study (doc/clamp_study) bounds the large-echo walk. With the input allowed 0.8 V to 1.2
  V above its DC level, an ideal clamp makes a 20 mA echo 381 ps to 591 ps late at 375 ohm of input
  resistance, and still 286 ps to 495 ps late at 250 ohm (clamp study, ideal model). The TIA and
  biquad make 20 mA 500 ps to 630 ps late (`frontend`, CI run, schematic with the biquad extracted),
  and the walk rests on the later stages pulling large echoes back. Four attempts at `in` were made
  (doc/walk_attempts.md, A8 to A11). The best cut the front-end spread at tt from 616 ps to 513 ps
  (`frontend`, schematic with the biquad extracted), but the pull of the post-amplifier and of the
  comparator's input coupling then made the middle echoes early at ss_cold and 20 mA early at
  ff_cold, so none was kept.
- The arming decision moved to the second lobe, about twice the first. A CR-RC near 100 to 150 MHz
  on it reaches 89 % of the signal-to-noise ratio of a filter matched to the echo, against 40 % for
  the first lobe (doc/arming_filter, `precision` runs of the CI run at every corner, schematic with
  the biquad extracted). The timing comparator output reaches the latches delayed by D, a ramp time
  of rppd and cap_cmim, so that the decision comes first.
- Every edge is judged against its own corner: the bisection and `late_edges` against a reference 2
  uA echo of the same run, `function` and `echo` against the delayed comparator edge of each echo.
- The arming trip now follows the supply. The noise at the comparator input moves with vdd within 4
  % over the corners (1.71, 1.46, 1.57 and 1.77 mV, `arming_late`, CI run, schematic with the biquad
  extracted), while the trip of the former unequal pair went with absolute temperature and spread
  the threshold from 3.5 to 10.3 times the noise. A matched pair whose reference gate is lifted by a
  resistor from vdd spans 4.6 to 6.0 at the four corners (`arming` at each corner without seeds,
  schematic with the biquad extracted), and 38 of the 40 seeds of the CI run at those corners fall
  inside 4 to 7. The seeds still spread by about 20 %, and doubling the pair did not narrow that,
  so its source lies outside the pair (doc/arming_attempts.md, attempt 9). The false-arming row stays missed, because
  even a filter matched to the echo would need about 7 times the noise for 0.1 per us (Rice's
  formula scaled from `arming_late`, CI run). Running the biquad from the gm-tracking bias flattened
  the chain gain only from ± 26.5 % to ± 24.5 % and was not kept (doc/bias.md section 10).
- The window of D is printed by `arming_late` and `walk` at every corner: the decision on an echo at
  the threshold meets D within 0.2 ns, and the first lobe of 20 mA outlasts D by more than 3 ns
  (doc/tcomp.md section 4.1, and the crossed corners in doc/crossed_corners.md).
- The Verilog-A model first took the TIA as its static curves and differed from the transistor walk
  by up to 102 ps. The 6 pF input coupling of the biquad loads the TIA output above 20 MHz, which a
  DC sweep cannot see, so the output became a Norton source loaded by that coupling (design failure
  note 58). The 2 uA echo then still crossed about 80 ps early in the model, because its slow edge
  at the last comparator stage reaches the CMOS output late through a slewing pair and weak
  inverters. A converter fitted to forced steps and ramps brought the error to 33 ps at tt after
  the best constant offset, and 66 ps with both curves referred to their 2 uA echo (note 59,
  doc/model.md, `model` bench of the CI run).
- The timing comparator's offset fell from 1.65 mV to at most 0.20 mV sigma with couplings ahead of
  its later stages (`tcomp_offset` block bench, seeds 1 to 10, schematic). Couplings of 16 MHz there drooped under a 20 mA echo and made it cross 400 ps
  early at ff_cold, so they sit at 4 MHz.
- The drawn biquad carried up to 260 fF of wiring on its integrator nodes. Its capacitors were
  refitted to the response before layout. Magic's netlist of one instance a finger simulated five
  times slower than the schematic, so the channel simulates it with its fingers merged, and
  floating metal pieces of a few fF stopped the start-up run until they were tied to ground through
  1 Gohm (design failure notes 29, 42 and 43).

## 5 Repository

| folder | contents |
|---|---|
| cells/ | one block a file, and the top level |
| benches/ | ngspice decks of the channel, the shared bench network and the crossed-corner configuration, block benches in benches/blocks/ |
| meas/ | measurement code that turns a deck's waveforms into figures |
| layout/ | the biquad's drawing script, its PCell helper, the finger merge, the netlist comparison and the plot |
| rtl/, tb/ | rearm_ctrl, its co-simulation wrapper, its Icarus testbench and reset test |
| tables/ | sizing tables and their generator |
| tests/ | pytest files, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| model/ | the Verilog-A model, its fit and its bench, with the block decks in benches/model/ |
| flow/ | the OpenROAD flow script of rearm_ctrl, its configuration and constraints |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| doc/ | datasheet, review table, studies, design failure notes, block notes and results |
