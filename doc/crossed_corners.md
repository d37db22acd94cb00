# Crossed corners

## 1 Runs

The channel benches were run once at three crossed corners, outside CI, with `make crossed`
(benches/crossed.toml, `signoff sim` at each corner with no seeds). The blocks are schematic and
the biquad is extracted with its fingers merged, as in the sign-off run. The corners are listed
below.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 105 C | bcs |
| ss_passive_fast | ss | 1.08 V | -40 C | bcs |
| ff_passive_slow | ff | 1.32 V | -40 C | wcs |

Each bench stands for the blocks it exercises: `frontend` for the TIA and biquad, `stab` for the
TIA loop and both CMFB loops, `ac` for the whole chain's gain, bandwidth and noise, `startup` for
the bias blocks and every operating point, `arming` for the arming path, and `function` and `walk`
for the whole channel with the timing comparator and latches. The timing comparator's offset and D
were run at the same three corners with its block bench (doc/tcomp.md, before D was lengthened).

## 2 Results

The table gives each figure against the limit of its locked row. All figures are from the runs
above (schematic, extracted biquad).

| figure | limit | ff_hot_low | ss_passive_fast | ff_passive_slow |
|---|---|---|---|---|
| `function` edge errors | 0 | 0 | 0 | 0 |
| `walk` (ps) | at most 250 | 610 | 880 | 334 |
| 20 mA delay against 2 uA (ps) | | -610 | -880 | +278 |
| `ac` noise (nA) | at most 130 | 112.2 | 77.9 | 66.5 |
| `ac` bandwidth (MHz) | 200 to 350 | 298.8 | 311.6 | 276.2 |
| `ac` peak transimpedance (kohm) | | 13.5 | 16.4 | 31.4 |
| `arming` threshold over noise, nominal | 4 to 7 | 10.55 | 12.95 | 2.24 |
| `stab` TIA margin (deg) | at least 45 | 97.8 | 92.8 | 98.7 |
| `stab` CMFB margin (deg) | at least 45 | 62.1 | 54.8 | 52.4 |
| `startup` nodes off their range | 0 | 1 | 0 | no figure |
| `frontend` TIA spread (ps) | | 609 | 654 | 562 |
| `input_clamp`, `in` above vdd at 20 mA (V) | at most 0.3 | 0.227 | 0.277 | 0.054 |

## 3 What failed

- **Walk.** With fast passives the 70 MHz high-pass of the post-amplifier takes more off the wide
  lobes of a limited echo than the slow transistors make it late, so 20 mA crosses 610 ps early at
  ff_hot_low and 880 ps early at ss_passive_fast. With slow passives it crosses 278 ps late. This is
  the cancellation that R17 found, and it is not mended here. It is listed as `crossed_walk` in
  signoff/pending.
- **Arming.** The threshold runs from 2.2 to 13.0 times the noise, for the reasons of design
  failure note 44, with the passive corner added through the 150 MHz low-pass and the couplings of
  the arming path. It is listed as `crossed_arming`.
- **Start-up.** At ff_hot_low the biquad output common mode settles at 0.618 V, 2 mV under the
  0.62 V lower bound of the bench, because its reference follows the NMOS threshold down. At
  ff_passive_slow the run stopped at 10 us with a too small time step at `ibias`. Both are listed
  as `crossed_startup`, and the bound was not moved.

Every other figure meets its limit at the three crossed corners.
