Arasnap pattern: checkerboard and inverse at 50 MHz
.include ../cells/arasnap.sp
.include ../build/pattern_stimulus.sp

XMACRO clk rst_n ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 arasnap

* Q load: a kit flip-flop D pin (1.55 fF, typical Liberty) and 10 fF of wire
CQ0 q0 0 11.6f
CQ1 q1 0 11.6f
CQ2 q2 0 11.6f
CQ3 q3 0 11.6f
CQ4 q4 0 11.6f
CQ5 q5 0 11.6f
CQ6 q6 0 11.6f
CQ7 q7 0 11.6f

.option method=gear
* A 1 TOhm shunt on every node (about 1 pA) keeps the solver off the tiny pivots of the cold
* slow corner, which made each iteration three times slower, and got fs at 85 C past a
* timestep failure at a clock edge late in the run.
.option rshunt=1e12
* ngspice's default reltol here: the sign-off default of 1e-4 more than doubles the CPU time
* of the long runs (17 against 7.9 minutes at typical) and moved the access time by 2 %.
.option reltol=1e-3
* A charge tolerance of 1e-15 C, not 1e-14: at the default, runs stopped with "timestep too
* small" at points that move with any small change of the netlist (the design failures, "Charge
* tolerance of the pattern run"). It costs about 1.7 times the CPU time.
.option chgtol=1e-15
* A 1 ns step ceiling, not 0.5 ns: the solver's own error control sets the step at the edges,
* and at typical this moved the access time by 0.06 % and cut the CPU time by 13 %.
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd)
.tran 50p {tstop} 0 1n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pattern.out v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd)
.endc
.end
