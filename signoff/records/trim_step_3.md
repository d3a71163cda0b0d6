# trim_step, attempt 3: the second array and the run-time bench

With the second drawn array, its MIM unit sized so that tt trims to code 8,
the `.ci/run` on a clean clone of commit 78125cf measured the largest step
at 4.570 % (tt), 4.858 % (slow_cold) and 4.535 % (fast_hot). At one code,
fast_hot runs 1.73 (code 15) to 1.83 (code 0) times the f0 of slow_cold, so
keeping the nominal corners at codes 1 to 14 needs r^13 of at least about
1.78, steps of at least 4.5 %, while four bits at 3 % span only 1.56. The
span is kept and the 3 % step stays unmet.
