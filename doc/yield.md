<!-- Written by `make yield` (tools/yield.py); do not edit. -->

# Calibration yield

These figures come from the model, not from transistors. `make yield N=2000` ran the model bench on 40 mismatch samples at each slow corner, fitted a normal distribution to each block figure, drew 2000 parameter sets a corner with seed 20261225, and ran the model's calibration on each set at the mean photocurrent of 15 uA. The comparator's noise is drawn at each decision. Every sink copies one reference, so a drawn DAC is built from a drawn LSB and a drawn ratio of each bit weight to its share of that LSB, and the threshold at the reset code from the front end's own threshold plus the drawn DAC's current at code 32. A drawn DAC keeps the spread of the bit weights but not the measured transfer's small departures from superposition. The fitted figures are drawn independently of each other.

Block runs: model bench, 40 samples at ss_cold, ss_cold_low_r, ss_hot, commit 0948535.

| corner | threshold yield within 1.5 uA | residual mean | residual sigma | worst residual | median BER at 20 uA pp | worst BER at 20 uA pp | median BER at 10 uA pp | worst BER at 10 uA pp |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.0000 | 0.009 uA | 0.113 uA | -0.242 uA | 1e-3741 | 1e-2808 | 1e-919 | 1e-694 |
| ss_cold_low_r | 1.0000 | 0.006 uA | 0.153 uA | -0.383 uA | 1e-3252 | 1e-2474 | 1e-794 | 1e-584 |
| ss_hot | 1.0000 | -0.005 uA | 0.117 uA | 0.283 uA | 1e-3129 | 1e-2519 | 1e-769 | 1e-606 |

The error rates are those of the receiver's own noise (from .noise at the calibrated code) about the residual threshold, written as powers of ten because they lie far below what a double can hold.

The threshold yield is at least 39 of 40 at every slow corner.

## Fitted distributions

| corner | figure | mean | sigma |
|---|---|---|---|
| ss_cold | lsb_ua | 0.3809 | 0.0097 |
| ss_cold | front_threshold_ua | 0.0297 | 1.2213 |
| ss_cold | offset_mv | -1.8750 | 5.2254 |
| ss_cold | gain_kohm | 193.7113 | 3.2294 |
| ss_cold | noise_na | 75.5278 | 3.1908 |
| ss_cold | comparator_noise_uv | 145.5372 | 0.0213 |
| ss_cold | zero_lsb | 6.9959 | 0.0314 |
| ss_cold | half_lsb | 0.4825 | 0.0043 |
| ss_cold | bit 0 weight over its share of the LSB | 1.0033 | 0.0116 |
| ss_cold | bit 1 weight over its share of the LSB | 1.0017 | 0.0087 |
| ss_cold | bit 2 weight over its share of the LSB | 0.9983 | 0.0049 |
| ss_cold | bit 3 weight over its share of the LSB | 0.9996 | 0.0044 |
| ss_cold | bit 4 weight over its share of the LSB | 1.0006 | 0.0029 |
| ss_cold | bit 5 weight over its share of the LSB | 1.0000 | 0.0016 |
| ss_cold_low_r | lsb_ua | 0.4990 | 0.0124 |
| ss_cold_low_r | front_threshold_ua | 0.0569 | 1.7056 |
| ss_cold_low_r | offset_mv | -1.8719 | 5.2184 |
| ss_cold_low_r | gain_kohm | 103.1612 | 1.7935 |
| ss_cold_low_r | noise_na | 80.8119 | 2.7351 |
| ss_cold_low_r | comparator_noise_uv | 165.0268 | 0.0247 |
| ss_cold_low_r | zero_lsb | 6.9960 | 0.0273 |
| ss_cold_low_r | half_lsb | 0.4848 | 0.0038 |
| ss_cold_low_r | bit 0 weight over its share of the LSB | 1.0025 | 0.0102 |
| ss_cold_low_r | bit 1 weight over its share of the LSB | 1.0012 | 0.0076 |
| ss_cold_low_r | bit 2 weight over its share of the LSB | 0.9985 | 0.0043 |
| ss_cold_low_r | bit 3 weight over its share of the LSB | 0.9996 | 0.0038 |
| ss_cold_low_r | bit 4 weight over its share of the LSB | 1.0003 | 0.0024 |
| ss_cold_low_r | bit 5 weight over its share of the LSB | 1.0000 | 0.0014 |
| ss_hot | lsb_ua | 0.3984 | 0.0136 |
| ss_hot | front_threshold_ua | 0.0193 | 1.1484 |
| ss_hot | offset_mv | -2.0406 | 5.3560 |
| ss_hot | gain_kohm | 189.3721 | 2.4493 |
| ss_hot | noise_na | 82.4758 | 2.8641 |
| ss_hot | comparator_noise_uv | 166.6465 | 0.0244 |
| ss_hot | zero_lsb | 6.9958 | 0.0258 |
| ss_hot | half_lsb | 0.4734 | 0.0036 |
| ss_hot | bit 0 weight over its share of the LSB | 1.0024 | 0.0096 |
| ss_hot | bit 1 weight over its share of the LSB | 1.0011 | 0.0072 |
| ss_hot | bit 2 weight over its share of the LSB | 0.9985 | 0.0041 |
| ss_hot | bit 3 weight over its share of the LSB | 0.9995 | 0.0036 |
| ss_hot | bit 4 weight over its share of the LSB | 1.0003 | 0.0023 |
| ss_hot | bit 5 weight over its share of the LSB | 1.0000 | 0.0013 |
