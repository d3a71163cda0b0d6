# f0 spread from the model bench

Written by `python3 -m ifc.spread report` from the runs in work/spread.

## RC corners at 27 C and 1.8 V

| Run | f0 at code 8 (MHz) | Model code | Trimmed f0 (MHz) | Channel code | Model against channel (%) |
| --- | --- | --- | --- | --- | --- |
| rc_ff_high | 15.329 | 14 | 19.642 | 14 | 0.046 |
| rc_ff_low | 26.441 | 1 | 20.194 | 1 | 0.032 |
| rc_ff_typical | 19.781 | 8 | 19.781 | 8 | 0.045 |
| rc_ss_high | 15.471 | 14 | 19.826 | 14 | 0.125 |
| rc_ss_low | 26.626 | 1 | 20.334 | 1 | 0.124 |
| rc_ss_typical | 19.966 | 8 | 19.966 | 8 | 0.095 |
| rc_tt_high | 15.406 | 14 | 19.741 | 14 | 0.075 |
| rc_tt_low | 26.559 | 1 | 20.284 | 1 | 0.126 |
| rc_tt_typical | 19.886 | 8 | 19.886 | 8 | 0.101 |

## Mismatch samples at tt

| Run | f0 at code 8 (MHz) | Model code | Trimmed f0 (MHz) | Channel code | Model against channel (%) |
| --- | --- | --- | --- | --- | --- |
| tt | 19.886 | 8 | 19.886 | 8 | 0.101 |
| tt_sample_1 | 18.947 | 9 | 19.724 | 9 | 0.058 |
| tt_sample_10 | 19.558 | 9 | 20.362 | 9 | 0.083 |
| tt_sample_11 | 20.158 | 8 | 20.158 | 8 | 0.065 |
| tt_sample_12 | 20.261 | 8 | 20.261 | 8 | 0.082 |
| tt_sample_13 | 20.692 | 7 | 19.890 | 7 | 0.023 |
| tt_sample_14 | 19.410 | 9 | 20.208 | 9 | 0.146 |
| tt_sample_15 | 21.118 | 7 | 20.299 | 7 | 0.069 |
| tt_sample_16 | 20.560 | 7 | 19.765 | 7 | 0.032 |
| tt_sample_2 | 20.725 | 7 | 19.917 | 7 | 0.073 |
| tt_sample_3 | 19.022 | 9 | 19.796 | 9 | 0.001 |
| tt_sample_4 | 18.507 | 10 | 20.061 | 10 | 0.049 |
| tt_sample_5 | 18.565 | 10 | 20.119 | 10 | 0.091 |
| tt_sample_6 | 21.011 | 7 | 20.193 | 7 | 0.087 |
| tt_sample_7 | 19.086 | 9 | 19.864 | 9 | 0.068 |
| tt_sample_8 | 19.506 | 9 | 20.305 | 9 | 0.081 |
| tt_sample_9 | 18.544 | 10 | 20.107 | 10 | 0.018 |

Untrimmed f0 at code 8 over the RC corners: 15.329 to 26.626 MHz (ratio 1.737).
Corners whose codes do not reach 20 MHz: none.

Model population of 10000 dies at tt (seed 20261224), one lognormal Gm/C factor of sigma 4.50 % from 17 mismatch samples: untrimmed f0 at code 8 17.148 to 22.494 MHz (plus and minus three sigma), trimmed 19.586 to 20.414 MHz.
