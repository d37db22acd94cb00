# Arming threshold spread

## 1 Method

The arming threshold is the echo size found by the bisection of the `arming` bench, and signoff
draws its mismatch samples from the kit's `_mismatch` libraries with `.option seed=N`. Every
sg13_lv MOS, rppd and cap_cmim instance draws its own values unless its instance parameter `mm_ok`
is 0. Three scripts split the spread of the threshold between the blocks at tt. None of them
touches the product's cells, and each writes its decks under build/arming.

| script | what it varies | what it measures |
|---|---|---|
| `spread.py` | copies of the cells with `mm_ok=0` on every kit device outside one block, run through `signoff sim` | the threshold over ten seeds, by bisection |
| `gain.py` | the same copies, in a hand deck of the whole channel | the peak gain from `in` to the gates of the threshold pair, over 20 seeds |
| `offset.py` | the bias cell and acomp, with `mm_ok=0` outside one group of acomp devices | the static trip of the arming comparator by a DC sweep of its signal gate, over 20 seeds |

A device with `mm_ok=0` draws no random number, so a block alone sees other draws than it does in
the full run. The tables therefore compare spreads, and a seed of one column is not the same seed
in another. The threshold referred to the input goes as the comparator's trip over the gain to
the pair, so the spread of that gain is the block's share of the threshold spread.

## 2 Contribution at tt before the change

All figures in this section come from the schematic with the extracted biquad, cells of commit
7c99192 and the seven-step bisection of commit dd9f306. The ten-seed bisection gives the spread
below (spread_tt_7c99192.txt). The runs of the postamp, biquad, TIA and bias columns were stopped
to save time, so those blocks are covered by the gain table instead.

| mismatch in | mean (nA) | σ (%) | least (nA) | most (nA) | lowest seed |
|---|---|---|---|---|---|
| every block | 433.9 | 11.0 | 323.0 | 484.8 | 4 |
| acomp | 442.3 | 9.5 | 367.8 | 484.8 | 9 |
| tcomp | 428.5 | 0.8 | 425.7 | 432.7 | 1 |

The same copies without any mismatch give 425.7 nA.

The spread of the gain from `in` to the threshold pair is listed below for each block
(gain_tt_7c99192.txt, 20 seeds).

| mismatch in | σ of the gain (%) |
|---|---|
| bias | 5.57 |
| tia | 0.41 |
| biquad | 0.40 |
| postamp | 0.66 |
| acomp | 0.66 |
| tcomp | 0.01 |

The static trip of the arming comparator was 22.2 mV at tt. Its spread by group of devices is
given below (offset_tt_7c99192.txt, 20 seeds, made before the `--commit` option existed while
acomp and bias in the work tree were those of 7c99192).

| mismatch in | devices | σ (mV) | σ over the trip (%) |
|---|---|---|---|
| pair | xtha, xthb | 0.83 | 3.8 |
| diode loads | xtdx, xtdy | 0.43 | 1.9 |
| second stage | xsa, xsb, xsd, xsm, xst | 1.55 | 7.0 |
| trip resistors and tail | xrpp, xrpn, xrpt, xtt | 0.20 | 0.9 |
| input common mode | xcmp, xcmn, xcmr | 0.17 | 0.8 |
| CMOS stage | xa1n to xa2p | 0.23 | 1.0 |
| all of these | | 2.02 | 9.1 |

Two sources make up the spread. The offset of the arming comparator, mostly its second stage,
gives 9.1 % of the trip, which is the 9.5 % that acomp alone shows in the bisection. The gain to
the pair spreads by 5.6 % with the bias cell alone, because every vbg tail (three in acomp and two
in the post-amplifier) mirrors the one device xmg6 (10/0.5 um), whose offset moves all five tail
currents together. Added in quadrature, 9.5 % and 5.6 % and the other blocks give 11.1 %, against
the 11.0 % of the full run. The threshold pair itself is not the main source, which is why a larger
pair did not narrow the spread.

## 3 After the change

The changes are listed in doc/arming_attempts.md (attempts 10 to 16). The comparator now sits
behind a fourth gain stage, so its static trip is 43 mV at tt, and its second stage has four times
the area. The vbg diode xmg6 is eight unit devices wide. With the cells of commit d4893da the
ten-seed bisection gives the figures below (`signoff sim signoff/bazxing.toml arming --samples
10`, schematic with the extracted biquad).

| corner | least | most | mean | σ (%) | lowest seed |
|---|---|---|---|---|---|
| tt | 4.54 | 5.57 | 5.19 | 5.4 | 4 |
| ff_cold | 4.33 | 5.42 | 5.02 | 5.9 | 4 |

These seeds ran with the D of attempt 16. The nominal threshold was the same with the D of
attempt 17 (439.8 nA at tt and 350.3 nA at ff_cold in `arming_late`), so they stand for the final
cells too. Without seed 4 the σ is 3.1 % at tt and 3.6 % at ff_cold. Seed 4 still comes from the bias
cell. In `gain.py --only 4` (cells of d4893da) the bias cell alone raises the gain to the pair by
7.3 % and every other block moves it by less than 0.3 %. `prefix.py` switches the bias devices on
in netlist order, so that each step keeps the draws of the full run (prefix_tt_seed4.txt). The
vbn and vbp references add 1.4 %, the core NMOS and xrg 0.7 %, the core PMOS mirror 2.2 % and
xmg6 3.4 %. Six vbg stages (four in acomp,
two in the post-amplifier) run near gm/ID 15, and an error common to their tail currents moves
each of their gains, so it adds up six times in the threshold. The σ of 4 % from all sources is
therefore not reached. The remaining cure lies in the bias cell (a larger core mirror and xmg6),
or in gain stages whose gain does not follow their tail current.
