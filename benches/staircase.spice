* ----------------------------------------------------------------------------
* staircase.spice    1 kHz tone in level steps, quiet lead-in first
* ----------------------------------------------------------------------------

* The envelope ramps over 1 ms into each level, so the filter is not
* kicked at its cutoff, and holds for 4 ms. The last 2 ms of every flat
* part are measured, and the first 3 ms give the idle output.
venv   env  0  pwl(0 0  3m 0
+                  4m 15n   8m 15n
+                  9m 30n   13m 30n
+                  14m 50n  18m 50n
+                  19m 75n  23m 75n
+                  24m 100n 28m 100n
+                  29m 120n 33m 120n)
bstair 0    iin  i = {tone} * v(env) * sin(2 * pi * 1000 * time)
.param tone = 1
