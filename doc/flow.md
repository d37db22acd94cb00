# Stock flow of rearm_ctrl

## 1 Design

The logic block `rearm_ctrl` is taken from rtl/rearm_ctrl.sv to a routed layout by the stock
OpenROAD-flow-scripts (ORFS) on the ihp-sg13g2 platform. `make flow` runs flow/flow.sh, which calls
the ORFS Makefile with flow/config.mk in the work folder build/flow and then times the routed block.
Yosys reads the RTL through its slang front end. Placement, clock tree and routing repair timing at
the slow and fast Liberty corners together, with the derates of the SDC in force.

After routing, the block is timed again in one OpenROAD session for each corner, slow first and then
fast. Each session loads 6_final.odb, the Liberty of its own corner and flow/rearm_ctrl.sdc, extracts
the parasitics with OpenRCX and scales them towards the corner. Clocks are propagated and the cells
and nets are derated by 5 %. The script prints the four worst slacks and the violation count of the
detailed router. It exits non-zero when an ORFS stage or a timing session fails, or when a figure
cannot be read, and it prints no figure in that case.

## 2 Settings

The flow runs with the settings below.

| setting | value |
|---|---|
| clock | `clk`, 5 ns (200 MHz) |
| corners (CORNERS) | slow: sg13g2_stdcell_slow_1p08V_125C, fast: sg13g2_stdcell_fast_1p32V_m40C |
| derate | 0.95 early, 1.05 late, on cells and nets |
| parasitics after routing | OpenRCX with rcx_patterns.rules, scaled by 1.11 (slow) and 0.89 (fast) |
| repair margins | 0.1 ns for setup and 0.1 ns for hold |
| die and core | 150 um by 150 um, core from 20 um to 130 um |
| placement density | 0.6 |
| clock tree | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um |
| routing | Metal2 to Metal5, layer adjustment 0.3 |
| tracks, Metal1 to Metal5 | 0.48 um pitch in x, 0.42 um pitch in y |
| fill | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |
| threads | NUM_CORES 2 (can be set from the environment) |

The platform's power ring needs a core of at least 100 um that sits 20 um inside the die. The core
of 110 um is therefore far larger than the present 14 flops need.
The tracks are set on the cells' own pin grid because the platform's default tracks miss it, which
slows pin access and routing. Decap cells are left out of the fill because they break rule M1.b
beside some cells.

## 3 Constraints

The SDC gives every port a budget of 20 % of the period against the clock edge at `clk`.

| port | constraint |
|---|---|
| `clk` | clock of 5 ns |
| every other input | input delay 1.0 ns, driven by sg13g2_buf_4 |
| every output | output delay 1.0 ns, 10 fF load |
| `hit` | no hold check, setup replaced by a 5 ns maximum delay without clock latency |

The inputs are taken from `all_inputs -no_clocks`, so a new input port such as `window[7:0]` is
constrained with no change to the SDC. `hit` comes from the analog comparator and has no relation
to `clk`. Its only load is the first stage of the two-flop synchroniser (`hit_meta`), and the
maximum delay only keeps that wire short. The asynchronous reset `rst_n` keeps its input delay and is
checked for recovery and removal.

## 4 Results

The figures below come from the `flow` bench of the CI run of commit 15c1073, on the routed layout
with extracted parasitics, and a separate `make flow` gave the same five figures. The bench has no
corners of its own, so tt only names the run. ORFS ran with its default seed.

| figure | value | limit | command |
|---|---|---|---|
| setup_slack_slow_ns | 2.676 ns | at least 0 | `worst_slack -max`, slow session of flow/timing.tcl |
| hold_slack_slow_ns | 0.294 ns | at least 0 | `worst_slack -min`, slow session of flow/timing.tcl |
| setup_slack_fast_ns | 3.490 ns | at least 0 | `worst_slack -max`, fast session of flow/timing.tcl |
| hold_slack_fast_ns | 0.124 ns | at least 0 | `worst_slack -min`, fast session of flow/timing.tcl |
| route_violations | 0 | at most 0 | `detailed_route`, detailedroute__route__drc_errors in 5_2_route.json |

The worst setup path at both corners runs from the `start` port into the window counter. The hold
path was not read from the logs of this run. Before the window was added, the worst hold path at
both corners was the direct connection from `hit_meta` to `hit_sync`, with 0.297 and 0.125 ns.

The block has the following size after synthesis (`make flow` on the RTL of commit 15c1073) and
after routing (CI run of 15c1073).

| stage | cells | flops | area |
|---|---|---|---|
| synthesis (synth_stat.txt) | 105 | 22 | 1950 um² |
| routed, without fill (6_report.json) | 133 | 22 | 2179 um² (19 % of the core) |

The routed count contains 5 clock buffers, 2 clock inverters and 24 buffers from timing repair.
Fill takes 2613 further cells.

Before the window was added (commit 30d962c), `make flow` took 126 s of wall time and 150 s of CPU time (125 s user,
25 s system) with NUM_CORES of 2. Detailed routing, pin access during global routing and the clock
tree take most of it.

## 5 Layout

The routed block is shown below with its power ring, stripes and pins. flow/picture.py scales the
flow's final_all picture of the `make flow` run on the RTL of commit 15c1073 to this file.

![Routed rearm_ctrl](flow_layout.png)
