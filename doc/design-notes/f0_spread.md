# f0 spread from the model bench

Written by `python3 -m ifc.spread report` from the runs in work/spread.

## RC corners at 27 C and 1.8 V

| Run | f0 at code 8 (MHz) | Model code | Trimmed f0 (MHz) | Channel code | Model against channel (%) |
| --- | --- | --- | --- | --- | --- |
| rc_ff_high | failed: model: ngspice: Warning: source stepping failed; Note: Transient op started | | | | |
| rc_ff_low | 27.106 | 1 | 20.252 | 1 | 0.617 |
| rc_ff_typical | 20.034 | 8 | 20.034 | 8 | 0.611 |
| rc_ss_high | 15.488 | 14 | 20.328 | 14 | 0.764 |
| rc_ss_low | 27.309 | 0 | 19.624 | 1 | 0.869 |
| rc_ss_typical | 20.214 | 8 | 20.214 | 8 | 0.811 |
| rc_tt_high | 15.416 | 14 | 20.248 | 14 | 0.678 |
| rc_tt_low | 27.204 | 1 | 20.346 | 1 | 0.738 |
| rc_tt_typical | 20.119 | 8 | 20.119 | 8 | 0.706 |

## Mismatch samples at tt

| Run | f0 at code 8 (MHz) | Model code | Trimmed f0 (MHz) | Channel code | Model against channel (%) |
| --- | --- | --- | --- | --- | --- |
| tt | 20.119 | 8 | 20.119 | 8 | 0.706 |
| tt_sample_1 | 20.089 | 8 | 20.089 | 10 | 7.377 |
| tt_sample_10 | 19.994 | 8 | 19.994 | 7 | 2.795 |
| tt_sample_11 | 19.687 | 8 | 19.687 | 9 | 4.301 |
| tt_sample_12 | 19.765 | 8 | 19.765 | 9 | 1.923 |
| tt_sample_13 | 20.247 | 8 | 20.247 | 9 | 6.349 |
| tt_sample_14 | 20.285 | 8 | 20.285 | 6 | 5.525 |
| tt_sample_15 | 20.306 | 8 | 20.306 | 7 | 2.968 |
| tt_sample_16 | 19.758 | 8 | 19.758 | 7 | 5.893 |
| tt_sample_2 | 20.036 | 8 | 20.036 | 8 | 1.065 |
| tt_sample_3 | 20.109 | 8 | 20.109 | 9 | 2.799 |
| tt_sample_4 | 20.106 | 8 | 20.106 | 8 | 0.879 |
| tt_sample_5 | 20.050 | 8 | 20.050 | 7 | 2.145 |
| tt_sample_6 | 20.103 | 8 | 20.103 | 9 | 4.254 |
| tt_sample_7 | 20.142 | 8 | 20.142 | 9 | 4.305 |
| tt_sample_8 | 20.269 | 8 | 20.269 | 10 | 8.405 |
| tt_sample_9 | 20.198 | 8 | 20.198 | 6 | 5.609 |

Untrimmed f0 at code 8 over the RC corners: 15.416 to 27.309 MHz (ratio 1.771).
Corners whose codes do not reach 20 MHz: none.

Model population of 10000 dies at tt (seed 20261224), one lognormal Gm/C factor of sigma 0.95 % from 16 mismatch samples: untrimmed f0 at code 8 19.486 to 20.637 MHz (plus and minus three sigma), trimmed 19.567 to 20.432 MHz.
