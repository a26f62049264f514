<!-- Written by `make yield` (tools/yield.py); do not edit. -->

# Calibration yield

These figures come from the model, not from transistors. `make yield N=2000` ran the model bench on 40 mismatch samples at each slow corner, fitted a normal distribution to each block figure, drew 2000 parameter sets a corner with seed 20261225, and ran the model's calibration on each set at the mean photocurrent of 15 uA. The comparator's noise is drawn at each decision. Every sink copies one reference, so a drawn DAC is built from a drawn LSB and a drawn ratio of each bit weight to its share of that LSB, and the threshold at the reset code from the front end's own threshold plus the drawn DAC's current at code 32. A drawn DAC keeps the spread of the bit weights but not the measured transfer's small departures from superposition. The fitted figures are drawn independently of each other.

Block runs: model bench, 40 samples at ss_cold, ss_cold_low_r, ss_hot, commit b3a2891.

| corner | threshold yield within 1.5 uA | residual mean | residual sigma | worst residual | median BER at 20 uA pp | worst BER at 20 uA pp | median BER at 10 uA pp | worst BER at 10 uA pp |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.0000 | -0.010 uA | 0.120 uA | -0.291 uA | 1e-3728 | 1e-2694 | 1e-913 | 1e-658 |
| ss_cold_low_r | 1.0000 | -0.021 uA | 0.164 uA | -0.441 uA | 1e-3204 | 1e-2492 | 1e-780 | 1e-593 |
| ss_hot | 1.0000 | -0.018 uA | 0.120 uA | 0.287 uA | 1e-3087 | 1e-2368 | 1e-758 | 1e-565 |

The error rates are those of the receiver's own noise (from .noise at the calibrated code) about the residual threshold, written as powers of ten because they lie far below what a double can hold.

The threshold yield is at least 39 of 40 at every slow corner.

## Fitted distributions

| corner | figure | mean | sigma |
|---|---|---|---|
| ss_cold | lsb_ua | 0.3977 | 0.0094 |
| ss_cold | front_threshold_ua | 0.0296 | 1.2212 |
| ss_cold | offset_mv | 0.9688 | 6.0187 |
| ss_cold | gain_kohm | 193.6583 | 3.2205 |
| ss_cold | noise_na | 75.5593 | 3.4950 |
| ss_cold | comparator_noise_uv | 145.5371 | 0.0210 |
| ss_cold | zero_lsb | 6.9928 | 0.0280 |
| ss_cold | half_lsb | 0.4824 | 0.0049 |
| ss_cold | bit 0 weight over its share of the LSB | 1.0016 | 0.0096 |
| ss_cold | bit 1 weight over its share of the LSB | 0.9989 | 0.0081 |
| ss_cold | bit 2 weight over its share of the LSB | 0.9972 | 0.0062 |
| ss_cold | bit 3 weight over its share of the LSB | 0.9982 | 0.0035 |
| ss_cold | bit 4 weight over its share of the LSB | 1.0005 | 0.0027 |
| ss_cold | bit 5 weight over its share of the LSB | 1.0005 | 0.0015 |
| ss_cold_low_r | lsb_ua | 0.5283 | 0.0124 |
| ss_cold_low_r | front_threshold_ua | 0.0569 | 1.7057 |
| ss_cold_low_r | offset_mv | 0.9656 | 6.0187 |
| ss_cold_low_r | gain_kohm | 103.1611 | 1.7935 |
| ss_cold_low_r | noise_na | 81.3343 | 2.6833 |
| ss_cold_low_r | comparator_noise_uv | 165.0268 | 0.0243 |
| ss_cold_low_r | zero_lsb | 6.9926 | 0.0244 |
| ss_cold_low_r | half_lsb | 0.4856 | 0.0041 |
| ss_cold_low_r | bit 0 weight over its share of the LSB | 1.0015 | 0.0083 |
| ss_cold_low_r | bit 1 weight over its share of the LSB | 0.9988 | 0.0071 |
| ss_cold_low_r | bit 2 weight over its share of the LSB | 0.9973 | 0.0054 |
| ss_cold_low_r | bit 3 weight over its share of the LSB | 0.9984 | 0.0030 |
| ss_cold_low_r | bit 4 weight over its share of the LSB | 1.0005 | 0.0023 |
| ss_cold_low_r | bit 5 weight over its share of the LSB | 1.0005 | 0.0013 |
| ss_hot | lsb_ua | 0.3988 | 0.0092 |
| ss_hot | front_threshold_ua | 0.0193 | 1.1484 |
| ss_hot | offset_mv | 1.0063 | 6.2760 |
| ss_hot | gain_kohm | 189.3721 | 2.4493 |
| ss_hot | noise_na | 83.0046 | 3.5270 |
| ss_hot | comparator_noise_uv | 166.6464 | 0.0241 |
| ss_hot | zero_lsb | 6.9929 | 0.0237 |
| ss_hot | half_lsb | 0.4738 | 0.0040 |
| ss_hot | bit 0 weight over its share of the LSB | 1.0016 | 0.0081 |
| ss_hot | bit 1 weight over its share of the LSB | 0.9989 | 0.0069 |
| ss_hot | bit 2 weight over its share of the LSB | 0.9973 | 0.0052 |
| ss_hot | bit 3 weight over its share of the LSB | 0.9984 | 0.0029 |
| ss_hot | bit 4 weight over its share of the LSB | 1.0005 | 0.0022 |
| ss_hot | bit 5 weight over its share of the LSB | 1.0005 | 0.0013 |
