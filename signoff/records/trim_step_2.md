# trim_step, attempt 2: equal f0 steps of about 4.5 %

The taps were re-placed for equal f0 steps on the geometric mean of the two
extreme corners, computed with each resistor head, for a span of about 1.93,
so that every corner trims off the end codes. The first `.ci/run` on a clean
clone with the extracted core (commit ea834bc) measured the largest step at
4.53 to 4.86 % over the corners, and every f0 row held.
