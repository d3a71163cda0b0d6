# trim_step, attempt 1: steps of about 3.7 %

The string of the first whole circuit had taps for steps of 3.3 to 3.4 %,
which is what sixteen codes allow over the kit's RC corners. The first whole
`signoff run` (out folder `work/full`, schematic core) measured the largest
step at 3.64 to 3.81 % over the corners, already above the 3 % limit, and
the span was too short: fast_hot needed code 0 and slow_cold code 15, and
slow_cold fell to 18.50 MHz at 85 °C. Four bits at 3 % give 1.03^15 = 1.56
of span, less than the corner spread of f0 at one code.
