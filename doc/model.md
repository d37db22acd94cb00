# Channel model

## 1 Design

model/bazxing.va is a continuous-time Verilog-A model of the timing path of the channel, compiled
with OpenVAF. It has the ports `in`, `tout`, `vdd` and `vss`. The echo current is driven into `in`,
and `tout` rises at the first zero crossing after the first lobe, as the `tfast` edge of the
transistors does before the delay D. The photodiode and the inductor are inside the model, with the
values of the bench network. No event function is used (no cross, timer, transition, idtmod or
absdelay), and every state is a node whose equation is a smooth function of the others.

The model is loaded with `pre_osdi` and a `.model` card of type `bazxing_channel`. The defaults in
the file are the values fitted at tt, and the `model` bench writes its own card from the block runs
at each run.

## 2 Equations

The chain below is written as its equations in the file, one section per block.

| section | equations |
|---|---|
| photodiode and inductor | `(c_pd + c_in) dv_in/dt = i_echo - i_L - i_tia - g_loss (v_in - v_rest)`, `l_ext di_L/dt = v_in - v_rest - r_ext i_L`, with `c_ext` across the inductor |
| TIA input | `i_tia = (v_in - v_out)/r_f + i_fb_diode sp((v_in - v_out - v_fb_diode)/s_fb_diode) + i_clamp sp((v_in - v_clamp)/s_clamp) - i_return sp((v_return - v_in)/s_return)`, where sp is the softplus ln(1 + e^x) |
| TIA output | Norton source `g_out (F(v_in) - v_out)` into `c_out`, where F is a logistic step from `v_out_top` to `v_out_bot` and `g_out` rises at the top rail and in triode at the bottom rail |
| biquad | coupling `c_bq_cpl` into `r_bq_cpl`, scaled by `k_bq_cpl`, then the limiter L(x) = g x / (1 + abs(g x / v)^n)^(1/n) and a second-order low-pass of `gain_bq`, `f_bq` and `q_bq` |
| post-amplifier | first-order coupling `k_pa_cpl`, `tau_pa_cpl`, then two limiters, each followed by one pole |
| timing comparator | four stages, each a first-order coupling, a limiter and one pole |
| converter | `dz/dt = rate_bo (tanh((y4 - y_bo_mid)/y_bo_width) - z/z_bo)` with `bo` a logistic of z between `v_bo_lo` and `v_bo_hi`, then `dtout/dt = rate_inv vdd x^3 (0.5 + x (0.5 - tout/vdd))` with x = tanh((v_inv - bo)/v_inv_width) |

The converter needs the most care. Its pair and mirror slew `bo` slowly, and the inverters after it
pull weakly near their threshold, so the small echo, whose stage-4 output falls at about 0.7 V/ns,
reaches `tfast` 50 ps later after its stage-4 crossing than a 20 uA echo at 5 V/ns (note 59).

## 3 Block Runs and Fit

The `model` bench (model/bench.py, decks in benches/model) lists the channel cells in `cell`, so
signoff gives it the kit header and the netlist with the extracted biquad. It runs the decks below
at the corner, two at a time, then fits with model/fit.py, which uses numpy alone.

| deck | run | parameters |
|---|---|---|
| tia_dc.spice | `in` forced from 0 to 1.6 V, with 0 and +-0.2 mA into the output | TIA static curves and output conductance |
| chain_ac.spice | AC of the whole loaded channel with every stage probed | `c_in`, `c_out`, the biquad coupling, every gain, pole and coupling |
| stages_dc.spice | gates of the biquad and of every pair forced about their resistor return | limiter levels and knees |
| converter.spice | stage 4 forced: a sweep, two steps and four ramps | converter |
| walk.spice | the transistor walk at the nine levels of the walk bench | the curve the model is judged against |
| model_walk.spice | the model at the nine levels and at 50 mA | the model's curve |

Each gain is taken from the AC of the loaded chain, and each forced-gate curve is scaled to it,
because the forced sweeps see no load of the next stage. The TIA output is fitted as a Norton source,
because the 6 pF biquad coupling loads it above 20 MHz (note 58). The converter is fitted to the
crossing times of `bo` and `tfast` in its steps and ramps (10 ps rms at tt). A fit that misses its
bound stops the bench with an error, which fails both rows.

The parameters fitted at tt are listed below (`make model`, `signoff sim` of the `model` bench at
tt, schematic with the extracted biquad). The `model` bench of the CI run of commit 15c1073 gave
the same figures.

| group | parameters (SI units) | run |
|---|---|---|
| photodiode and inductor (bench values, not fitted) | `c_pd` 1e-12, `l_ext` 2.5e-07, `r_ext` 8.7, `c_ext` 1e-13 | specification |
| TIA static curves | `v_rest` 0.5326, `v_out_top` 1.17, `v_out_bot` 0.04646, `v_out_mid` 0.525, `v_out_step` 0.02885, `r_f` 3802, `i_fb_diode` 0.001725, `v_fb_diode` 0.741, `s_fb_diode` 0.0987, `i_clamp` 0.01586, `v_clamp` 1.456, `s_clamp` 0.03341, `i_return` 0.000159, `v_return` 0.4769, `s_return` 0.0095 | tia_dc |
| TIA output conductance | `g_out_mid` 0.0003807, `g_out_top` 0.008791, `g_out_bot` 0.04984, `v_out_triode` 0.6357, `s_out_triode` 0.02637 | tia_dc, 0.2 mA loads |
| TIA dynamics and biquad coupling | `c_in` 7.862e-13, `c_out` 4.037e-13, `c_bq_cpl` 7.709e-12, `r_bq_cpl` 1089, `k_bq_cpl` 0.9199, `g_loss` 0.000332 | chain_ac |
| biquad | `gain_bq` 2.477, `f_bq` 2.465e+08, `q_bq` 0.6027 | chain_ac |
| biquad limiter | `v_bq_lim` 0.1825, `n_bq` 3.784 | stages_dc |
| post-amplifier | `k_pa_cpl` 0.9088, `tau_pa_cpl` 2.322e-09, `gain_pa1` 2.666, `tau_pa1` 1.417e-10, `gain_pa2` 2.444, `tau_pa2` 1.847e-10 | chain_ac |
| post-amplifier limiters | `v_pa1_lim` 0.4279, `n_pa1` 3.461, `v_pa2_lim` 0.5579, `n_pa2` 3.109 | stages_dc |
| comparator stage 1 | `k_cpl1` 0.9427, `tau_cpl1` 1.002e-08, `gain_tc1` 3.492, `tau_tc1` 9.245e-11 | chain_ac |
| comparator stage 1 limiter | `v_tc1_lim` 0.7707, `n_tc1` 1.265 | stages_dc |
| comparator stage 2 | `k_cpl2` 0.9058, `tau_cpl2` 9.959e-09, `gain_tc2` 2.576, `tau_tc2` 8.545e-11 | chain_ac |
| comparator stage 2 limiter | `v_tc2_lim` 0.6738, `n_tc2` 2.623 | stages_dc |
| comparator stage 3 | `k_cpl3` 0.8667, `tau_cpl3` 4.497e-08, `gain_tc3` 2.972, `tau_tc3` 8.786e-11 | chain_ac |
| comparator stage 3 limiter | `v_tc3_lim` 0.6405, `n_tc3` 3.334 | stages_dc |
| comparator stage 4 | `k_cpl4` 0.8846, `tau_cpl4` 4.407e-08, `gain_tc4` 2.816, `tau_tc4` 7.718e-11 | chain_ac |
| comparator stage 4 limiter | `v_tc4_lim` 0.6479, `n_tc4` 3.188 | stages_dc |
| converter static | `z_bo` 3.529, `y_bo_mid` 0.01624, `y_bo_width` 0.1137, `v_bo_lo` 0.2959, `v_bo_hi` 1.224, `v_inv` 0.6393 | converter, sweep |
| converter dynamics | `rate_bo` 3.204e+10, `rate_inv` 3.153e+10, `v_inv_width` 0.2678 | converter, steps and ramps |

## 4 Results

The walk curves are compared at the nine levels of the walk bench. The model leaves out the delay D
and the output latch, so the constant delay that best aligns the two curves is taken out first, and
`walk_error_ps` is the largest difference left (half the spread of the differences). The bench also
prints the difference with both curves referred to the 2 uA echo (`walk_error_from_2u_ps`). The run
of `make model` at tt (schematic with the extracted biquad) gave the table below, each delay against
the transistors' 2 uA echo, and the CI run of commit 15c1073 gave the same.

| echo | transistors (ps) | model (ps) | difference (ps) |
|---|---|---|---|
| 2 uA | 0.0 | -33.1 | -33.1 |
| 6.32 uA | -59.6 | -63.3 | -3.7 |
| 20 uA | -83.6 | -63.0 | +20.6 |
| 63.2 uA | -82.8 | -54.7 | +28.1 |
| 200 uA | -75.0 | -46.5 | +28.6 |
| 632 uA | -81.9 | -60.1 | +21.8 |
| 2 mA | -43.2 | -31.2 | +12.0 |
| 6.32 mA | 42.6 | 74.2 | +31.6 |
| 20 mA | 172.0 | 205.1 | +33.1 |
| 50 mA | not simulated | 419.8 | |

The figures of that run are listed below.

| figure | value | row |
|---|---|---|
| `walk_error_ps` | 33.1 ps | `model_walk`, at most 40 ps, met |
| `walk_error_from_2u_ps` | 66.1 ps | none |
| `walk_pp_ps`, 2 uA to 20 mA | 268.4 ps | none (transistors 255.7 ps) |
| `walk_pp_50ma_ps`, 2 uA to 50 mA | 483.2 ps | `model_walk_50ma`, stretch, at most 250 ps, missed |

The model bench costs about 300 CPU seconds at tt, most of it in the transistor walk. It runs at tt
alone, because both rows are judged there. Hand runs of the fitted model against transistor runs
with every stage probed (tt, schematic with the extracted biquad) show where the errors are. The
stage-4 output of the model crosses within 2 ps of the transistors at 2 uA, but 24 ps late at
20 uA, 20 ps late at 2 mA and 40 ps late at 20 mA. After that crossing the converter of the model
reaches its edge within 13 ps of `tfast` at these four levels.

## 5 Records

`make model-records` runs the fitted model for echoes of 2, 2.5 and 3 ns FWHM from 2 uA to 50 mA and
writes doc/model_records.md. With the parameters fitted above (model), the model walk from 2 uA to 20 mA is 156, 268 and
363 ps, and to 50 mA it is 343, 483 and 363 ps. The 3 ns echo of 50 mA crosses 226 ps before the
3 ns echo of 20 mA in the model. None of these is simulated on the transistors.

## 6 Planted Fault

The fault `bias_reference_half` draws the NMOS reference diode at half width, so every vbn mirror
carries twice its current. The `power` row catches it (30.9 mW against 25 mW at tt). It also moves
the model. The `model` bench on a copy of commit d1a50ef with the fault, at tt (schematic with the extracted
biquad), gave the figures below. The clean figures are those of the CI run of 15c1073.

| figure | clean | with the fault |
|---|---|---|
| `f_bq_mhz` | 246.5 | 315.6 |
| `c_in_pf` | 0.786 | 0.919 |
| `r_f_kohm` | 3.80 | 3.42 |
| `walk_pp_ps` (model) | 268.4 | 288.5 |
| `transistor_walk_pp_ps` | 255.7 | 533.2 |
| `walk_error_ps` | 33.1 | 357.4 |

With the fault the model no longer follows the transistors, whose 20 mA echo then crosses 533 ps
before the 2 uA echo. The cause of that early crossing was not looked into.

## 7 What the Model Leaves Out

The model has no arming path, latch, `rearm` or delay D, no noise and no mismatch. The recovery
between echoes is modelled only through the couplings, and the double-echo row was not compared.
The bench fits at any corner it is run at, but only tt is run and compared.
