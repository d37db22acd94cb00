# Rearm controller (rearm_ctrl)

## 1 Design

`rearm_ctrl` clears and arms the latches of the channel through `rearm` and counts the echoes of a
shot. It is synthesisable SystemVerilog (rtl/rearm_ctrl.sv) clocked at 200 MHz, and every flop is
reset asynchronously by `rst_n`. A laser fire on `start` pulses `rearm` for two cycles and opens a
listening window of `window` cycles. Each rising edge of `hit` inside the window is counted, passes
a two-flop synchroniser and `holdoff` cycles, and is then followed by another two-cycle `rearm`
pulse. Once the window has closed no further `rearm` pulse is given until the next `start`.

## 2 Ports

The block has the following ports.

| port | direction | width | function |
|---|---|---|---|
| `clk` | input | 1 | 200 MHz clock |
| `rst_n` | input | 1 | asynchronous reset, active low |
| `start` | input | 1 | laser fire, synchronous to `clk`, taken on its rising edge |
| `hit` | input | 1 | `tout` of the channel, asynchronous |
| `holdoff` | input | 4 | cycles from a taken hit to its `rearm` pulse (10 in the channel) |
| `window` | input | 8 | listening window in cycles after `start` (200 in the channel) |
| `rearm` | output | 1 | clears the arming and output latches while high, driven from a flop |
| `nhits` | output | 3 | hits taken in the window since `start`, saturating at 7 |

`holdoff` is read when a hit is taken and `window` when `start` rises, so both may be static
settings. In the channel benches the d_cosim wrapper (tb/rearm_ctrl_cosim.sv) ties them to 10 and
200 (1 µs), which covers the last echo of the `function` bench 450 ns after `start` with its holdoff
and rearm.

## 3 Registers

The state is held in the flops below, all reset by `rst_n`.

| register | width | reset | function |
|---|---|---|---|
| `hit_meta`, `hit_sync` | 1, 1 | 0 | synchroniser of `hit` |
| `hit_last`, `start_last` | 1, 1 | 0 | edge detection of `hit_sync` and `start` |
| `window_count` | 8 | 0 | cycles left in the window, open while not 0 |
| `holding` | 1 | 0 | a holdoff is running |
| `holdoff_count` | 4 | 0 | cycles left in the holdoff |
| `rearm`, `rearm_extend` | 1, 1 | 1 | two-cycle `rearm` pulse |
| `nhits` | 3 | 0 | hit count |

## 4 Operation

### 4.1 Shot

The clock edge that samples `start` high after a low cycle is the start edge (edge 0). On it `rearm`
is set for two cycles, `nhits` and the holdoff are cleared and `window_count` is loaded with
`window`. The window is open on edges 1 to `window`.

### 4.2 Hit and holdoff

A hit is taken two edges after the first edge that samples `hit` high, and only while the window is
open. A taken hit increments `nhits` and loads the holdoff. `rearm` then rises `holdoff` edges
later (a `holdoff` of 0 acts as 1) and stays high for two cycles. With the default of 10, `rearm`
falls 70 to 75 ns after `hit` rises, so the latches are armed again about 75 ns after an echo. A
second hit edge during a holdoff is counted but neither restarts the holdoff nor adds a pulse. The
channel cannot give one, because its latch stays set until `rearm`.

### 4.3 Window closing

A hit after the window has closed is ignored. It is not counted and starts no holdoff. A holdoff
that ends after the window has closed gives no `rearm` pulse. In both cases the latches keep the
last echo and `tout` stays high until the `rearm` pulse of the next `start` clears them. With
`window` = 0 the window never opens. `start` still arms the latches, so `tout` gives the first
echo of the shot, but `nhits` stays 0 and no further `rearm` pulse follows.

### 4.4 Count

`nhits` counts taken hits and holds at 7. Rearming goes on after the count has saturated while the
window is open. `start` and reset clear the count.

### 4.5 Reset

While `rst_n` is low, `rearm` is high, `nhits` is 0 and the window is shut, whatever the other
inputs do. After release `rearm` falls on the second clock edge. Until the first `start` the window
stays shut, so an echo then sets the latches and is neither counted nor rearmed.

## 5 Verification

### 5.1 Testbench

The self-checking testbench (tb/rearm_ctrl_tb.sv) drives `rearm_ctrl` through a behavioural model
of the channel (tb/channel_model.sv). The model is one latch that powers up set, is cleared 1 ns
after `rearm` rises and held clear while it is high, and sets 3 ns after an echo when it is armed.
An echo that arrives while `rearm` is high or the latch is set is lost. The testbench predicts every
shot from its echo times, `holdoff` and `window`, and checks the following per shot:

- the number of `rearm` pulses and the clock edge of each,
- a width of exactly two cycles for each pulse,
- `nhits` at the end of the shot,
- the number of `hit` edges, that is the echoes that the latch caught,
- at a `holdoff` of 10, latches armed again 71 to 81 ns after each echo.

The sequence, the number of checks and the result of each group are listed below.

| group | shots | conditions | checks | failed |
|---|---|---|---|---|
| function shot | 1 | echoes 47.5, 247.5 and 447.5 ns after the start edge, as in `function` | 14 | 0 |
| echo times | 75 | one echo at 4.35 to 1018 ns in 13.7 ns steps, window 200 | 579 | 0 |
| holdoff and spacing | 238 | `holdoff` 0, 1, 2, 3, 5, 10 and 15, two echoes 20.1 to 122.4 ns apart | 2044 | 0 |
| window | 53 | `window` 0, 40 and 255, and `window` 30 with echoes taken, rearmed, taken but not rearmed and ignored | 325 | 0 |
| count saturation | 5 | 6 to 10 echoes 90.3 ns apart, window 255 | 145 | 0 |
| echoes during rearm | 1 | echoes during the start pulse and a hit pulse, and just after each | 14 | 0 |
| reset in shot | 2 | reset during a holdoff, an echo before the next start, then a normal shot | 21 | 0 |
| random shots | 300 | 1 to 9 echoes 1.1 to 301 ns apart, random `holdoff` and `window`, seed 20261 | 2813 | 0 |

### 5.2 Reset test

The reset test (tb/rearm_ctrl_reset_tb.sv) holds `rst_n` low with `clk`, `start`, `hit`, `holdoff`
and `window` unknown, then with the clock running, then with the inputs toggling at random. It
releases reset with `start` and `hit` low and the settings still unknown, runs one shot, and
asserts reset again during a holdoff with every input unknown. An output bit is reported when it is
x or z at any sample after the first assertion of reset.

### 5.3 Results

Both run in Icarus (`iverilog -g2012`) through tb/run_logic.sh, which compiles from source into
build/logic and exits non-zero when compilation or simulation fails or a figure is missing. They
are the command benches `logic` and `reset` of signoff/bazxing.toml, and `make logic` runs both.
The figures below come from `signoff sim signoff/bazxing.toml logic --corner tt` and
`signoff sim signoff/bazxing.toml reset --corner tt` on commit 3ebc564 (RTL, no corners apply), and
the CI run of 15c1073 gave the same.

| figure | value | limit |
|---|---|---|
| `logic.failures` | 0 | at most 0 |
| `logic.checks` | 5955 | at least 1 |
| `reset.unknown_outputs` | 0 | at most 0 |

The planted fault tests/faults/rearm_after_window.patch gates only the taking of a hit with the
window, so a hit taken in the last holdoff cycles of the window still pulses `rearm` after the
window has closed. Run with the logic bench on a patched copy of commit 3ebc564, it gives 113 failures in 5985
checks (the faults check of the CI run of 15c1073 reports the same 113), found in the echo times, window and random groups.

With the window tied to 200 cycles, `signoff sim signoff/bazxing.toml function --corner tt` gives
`edge_errors` = 0 and `signoff sim signoff/bazxing.toml echo --corner tt` gives `shift_ps` = 15.2
(commit 3ebc564, schematic with the extracted biquad).
