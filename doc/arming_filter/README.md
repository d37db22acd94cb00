# Arming filter study

## 1 Method

The arming decision is taken on the second lobe of the echo at the comparator input, which is
about twice the first. `study.py` reads the noise spectrum at the comparator input and the echo
waveform there from runs of the `precision` bench, and gives the peak signal over rms noise of:

- the ideal filter matched to the echo in that noise (`meas/matched.py`),
- the first and the second lobe with no further filtering,
- a first-order CR-RC with both corners at 50 MHz to 300 MHz, judged on the second lobe.

The noise is integrated from 1 MHz to 10 GHz, as in every bench. The script is analysis, not part
of the IP, and its output in study.txt names the runs it read.

## 2 Result

The ideal filter sets the bound on false arming. For an echo at the arming threshold it reaches a
peak of `ideal_snr_at_threshold` standard deviations of its own output noise, so Rice's formula on
its output gives the least false-arming rate that any filter can give at that threshold. The
`arming_late` bench prints that bound as `ideal_false_arm_per_us` at every corner, beside the Rice
estimate of the built path (`false_arm_per_us`).

study.txt was made from the `precision` runs of the whole `signoff run` in .ci/run at the four
corners (schematic, biquad extracted). It shows the CR-RC near 100 to 150 MHz at 88 % to 91 % of the
ideal filter at every corner, against 39 % to 44 % for the first lobe alone. The arming path therefore takes a 120 MHz input coupling and
a 150 MHz low-pass between its first and second gain stages.
