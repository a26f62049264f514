<!-- Written by `make yield` (tools/yield.py); do not edit. -->

# Calibration yield

These figures come from the model, not from transistors. `make yield N=2000` ran the model bench on 40 mismatch samples at each slow corner, fitted a normal distribution to each block figure, drew 2000 parameter sets a corner with seed 20261225, and ran the model's calibration on each set at the mean photocurrent of 15 uA. The comparator's noise is drawn at each decision. Every sink copies one reference, so a drawn DAC is built from a drawn LSB and a drawn ratio of each bit weight to its share of that LSB, and the threshold at the reset code from the front end's own threshold plus the drawn DAC's current at code 32. A drawn DAC keeps the spread of the bit weights but not the measured transfer's small departures from superposition. The fitted figures are drawn independently of each other.

Block runs: model bench, 40 samples at ss_cold, ss_cold_low_r, ss_hot, commit c9106d7.

| corner | threshold yield within 1.5 uA | residual mean | residual sigma | worst residual | median BER at 20 uA pp | worst BER at 20 uA pp | median BER at 10 uA pp | worst BER at 10 uA pp |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.0000 | -0.005 uA | 0.129 uA | -0.291 uA | 1e-2567 | 1e-1623 | 1e-628 | 1e-390 |
| ss_cold_low_r | 1.0000 | -0.012 uA | 0.182 uA | -0.436 uA | 1e-2094 | 1e-1303 | 1e-510 | 1e-304 |
| ss_hot | 1.0000 | -0.010 uA | 0.133 uA | 0.326 uA | 1e-2374 | 1e-1757 | 1e-583 | 1e-425 |

The error rates are those of the receiver's own noise (from .noise at the calibrated code) about the residual threshold, written as powers of ten because they lie far below what a double can hold.

The threshold yield is at least 39 of 40 at every slow corner.

## Fitted distributions

| corner | figure | mean | sigma |
|---|---|---|---|
| ss_cold | lsb_ua | 0.4469 | 0.0324 |
| ss_cold | front_threshold_ua | -0.2175 | 1.2575 |
| ss_cold | offset_mv | -0.2156 | 5.8626 |
| ss_cold | gain_kohm | 195.6800 | 3.4378 |
| ss_cold | noise_na | 91.0603 | 5.7501 |
| ss_cold | comparator_noise_uv | 145.5333 | 0.0202 |
| ss_cold | zero_lsb | 3.9994 | 0.0300 |
| ss_cold | half_lsb | 0.4835 | 0.0049 |
| ss_cold | bit 0 weight over its share of the LSB | 1.0014 | 0.0123 |
| ss_cold | bit 1 weight over its share of the LSB | 1.0005 | 0.0094 |
| ss_cold | bit 2 weight over its share of the LSB | 1.0007 | 0.0055 |
| ss_cold | bit 3 weight over its share of the LSB | 0.9986 | 0.0041 |
| ss_cold | bit 4 weight over its share of the LSB | 1.0004 | 0.0023 |
| ss_cold | bit 5 weight over its share of the LSB | 1.0000 | 0.0013 |
| ss_cold_low_r | lsb_ua | 0.5921 | 0.0416 |
| ss_cold_low_r | front_threshold_ua | -0.3243 | 1.7395 |
| ss_cold_low_r | offset_mv | -0.2219 | 5.8554 |
| ss_cold_low_r | gain_kohm | 104.2512 | 1.9245 |
| ss_cold_low_r | noise_na | 100.5160 | 7.0506 |
| ss_cold_low_r | comparator_noise_uv | 165.0226 | 0.0235 |
| ss_cold_low_r | zero_lsb | 3.9998 | 0.0261 |
| ss_cold_low_r | half_lsb | 0.4862 | 0.0043 |
| ss_cold_low_r | bit 0 weight over its share of the LSB | 1.0010 | 0.0107 |
| ss_cold_low_r | bit 1 weight over its share of the LSB | 1.0003 | 0.0082 |
| ss_cold_low_r | bit 2 weight over its share of the LSB | 1.0006 | 0.0047 |
| ss_cold_low_r | bit 3 weight over its share of the LSB | 0.9989 | 0.0036 |
| ss_cold_low_r | bit 4 weight over its share of the LSB | 1.0004 | 0.0020 |
| ss_cold_low_r | bit 5 weight over its share of the LSB | 1.0000 | 0.0011 |
| ss_hot | lsb_ua | 0.4422 | 0.0300 |
| ss_hot | front_threshold_ua | -0.1881 | 1.1733 |
| ss_hot | offset_mv | -0.2594 | 6.0168 |
| ss_hot | gain_kohm | 190.6452 | 2.6569 |
| ss_hot | noise_na | 94.6230 | 4.7721 |
| ss_hot | comparator_noise_uv | 166.6422 | 0.0230 |
| ss_hot | zero_lsb | 3.9997 | 0.0253 |
| ss_hot | half_lsb | 0.4745 | 0.0043 |
| ss_hot | bit 0 weight over its share of the LSB | 1.0009 | 0.0105 |
| ss_hot | bit 1 weight over its share of the LSB | 1.0003 | 0.0080 |
| ss_hot | bit 2 weight over its share of the LSB | 1.0006 | 0.0046 |
| ss_hot | bit 3 weight over its share of the LSB | 0.9988 | 0.0035 |
| ss_hot | bit 4 weight over its share of the LSB | 1.0004 | 0.0019 |
| ss_hot | bit 5 weight over its share of the LSB | 1.0000 | 0.0011 |
