# f0 spread from the model bench

Written by `python3 -m ifc.spread report` from the runs in work/spread.

## RC corners at 27 C and 1.8 V

| Run | f0 at code 8 (MHz) | Model code | Trimmed f0 (MHz) | Channel code | Model against channel (%) |
| --- | --- | --- | --- | --- | --- |
| rc_ff_high | 15.156 | 14 | 19.911 | 14 | 0.514 |
| rc_ff_low | 26.986 | 1 | 20.163 | 1 | 0.618 |
| rc_ff_typical | 19.853 | 8 | 19.853 | 8 | 0.554 |
| rc_ss_high | 15.291 | 14 | 20.070 | 14 | 0.517 |
| rc_ss_low | 27.187 | 1 | 20.363 | 1 | 0.597 |
| rc_ss_typical | 20.034 | 8 | 20.034 | 8 | 0.541 |
| rc_tt_high | 15.216 | 14 | 19.986 | 14 | 0.491 |
| rc_tt_low | 27.081 | 1 | 20.254 | 1 | 0.577 |
| rc_tt_typical | 19.937 | 8 | 19.937 | 8 | 0.524 |

## Mismatch samples at tt

| Run | f0 at code 8 (MHz) | Model code | Trimmed f0 (MHz) | Channel code | Model against channel (%) |
| --- | --- | --- | --- | --- | --- |
| tt | 19.937 | 8 | 19.937 | 8 | 0.524 |
| tt_sample_1 | 19.832 | 8 | 19.832 | 7 | 4.130 |
| tt_sample_10 | 19.734 | 8 | 19.734 | 10 | 7.252 |
| tt_sample_11 | 19.337 | 9 | 20.193 | 7 | 5.928 |
| tt_sample_12 | 19.624 | 8 | 19.624 | 8 | 2.401 |
| tt_sample_13 | 19.720 | 8 | 19.720 | 8 | 3.448 |
| tt_sample_14 | 20.111 | 8 | 20.111 | 5 | 9.924 |
| tt_sample_15 | 20.014 | 8 | 20.014 | 8 | 0.870 |
| tt_sample_16 | 19.785 | 8 | 19.785 | 8 | 0.364 |
| tt_sample_2 | 19.982 | 8 | 19.982 | 9 | 2.433 |
| tt_sample_3 | 19.894 | 8 | 19.894 | 8 | 0.492 |
| tt_sample_4 | 19.728 | 8 | 19.728 | 7 | 5.338 |
| tt_sample_5 | 20.097 | 8 | 20.097 | 6 | 6.901 |
| tt_sample_6 | 19.843 | 8 | 19.843 | 9 | 2.997 |
| tt_sample_7 | 19.996 | 8 | 19.996 | 9 | 3.911 |
| tt_sample_8 | 20.134 | 8 | 20.134 | 8 | 0.496 |
| tt_sample_9 | 20.074 | 8 | 20.074 | 10 | 9.017 |

Untrimmed f0 at code 8 over the RC corners: 15.156 to 27.187 MHz (ratio 1.794).
Corners whose codes do not reach 20 MHz: none.

Model population of 10000 dies at tt (seed 20261224), one lognormal Gm/C factor of sigma 1.08 % from 16 mismatch samples: untrimmed f0 at code 8 19.212 to 20.506 MHz (plus and minus three sigma), trimmed 19.567 to 20.433 MHz.
