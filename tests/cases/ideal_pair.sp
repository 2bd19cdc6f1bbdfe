* Ideal inverter pair from behavioural sources, test equipment for the margin path
* Each output is 0.5 V minus 100 times its input above the threshold, held between 0 and 1 V.
.subckt ideal_pair_open q qb ina inb
BA q 0 V = max(0, min(1, 0.5 - 100 * (v(ina) - 0.40)))
BB qb 0 V = max(0, min(1, 0.5 - 100 * (v(inb) - 0.45)))
.ends ideal_pair_open
