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

* The stimulus holds the supply at full level from the first point with RST_N low, so the
* operating point keeps every real cell where these lines set it, at full rail and opposite
* its first write. A symmetric cell left to the solver comes up at VDD/2 and tips later,
* which stalled the run at ngspice's default charge tolerance.
* column 15, in the slice's flat extraction
.ic v(xmacro.xcore.xslice.xcell0_q)=0 v(xmacro.xcore.xslice.xcell0_qb)={vdd}
.ic v(xmacro.xcore.xslice.xcell1_q)={vdd} v(xmacro.xcore.xslice.xcell1_qb)=0
.ic v(xmacro.xcore.xslice.xcell2_q)=0 v(xmacro.xcore.xslice.xcell2_qb)={vdd}
.ic v(xmacro.xcore.xslice.xcell3_q)={vdd} v(xmacro.xcore.xslice.xcell3_qb)=0
.ic v(xmacro.xcore.xslice.xcell4_q)=0 v(xmacro.xcore.xslice.xcell4_qb)={vdd}
.ic v(xmacro.xcore.xslice.xcell5_q)={vdd} v(xmacro.xcore.xslice.xcell5_qb)=0
.ic v(xmacro.xcore.xslice.xcell6_q)=0 v(xmacro.xcore.xslice.xcell6_qb)={vdd}
.ic v(xmacro.xcore.xslice.xcell7_q)={vdd} v(xmacro.xcore.xslice.xcell7_qb)=0
.ic v(xmacro.xcore.xslice.xcell8_q)=0 v(xmacro.xcore.xslice.xcell8_qb)={vdd}
.ic v(xmacro.xcore.xslice.xcell9_q)={vdd} v(xmacro.xcore.xslice.xcell9_qb)=0
.ic v(xmacro.xcore.xslice.xcell10_q)=0 v(xmacro.xcore.xslice.xcell10_qb)={vdd}
.ic v(xmacro.xcore.xslice.xcell11_q)={vdd} v(xmacro.xcore.xslice.xcell11_qb)=0
.ic v(xmacro.xcore.xslice.xcell12_q)=0 v(xmacro.xcore.xslice.xcell12_qb)={vdd}
.ic v(xmacro.xcore.xslice.xcell13_q)={vdd} v(xmacro.xcore.xslice.xcell13_qb)=0
.ic v(xmacro.xcore.xslice.xcell14_q)=0 v(xmacro.xcore.xslice.xcell14_qb)={vdd}
.ic v(xmacro.xcore.xslice.xcell15_q)={vdd} v(xmacro.xcore.xslice.xcell15_qb)=0
* row 15 of columns 0 to 14
.ic v(xmacro.xcore.xcolumn0.xcell15.q)=0 v(xmacro.xcore.xcolumn0.xcell15.qb)={vdd}
.ic v(xmacro.xcore.xcolumn1.xcell15.q)={vdd} v(xmacro.xcore.xcolumn1.xcell15.qb)=0
.ic v(xmacro.xcore.xcolumn2.xcell15.q)=0 v(xmacro.xcore.xcolumn2.xcell15.qb)={vdd}
.ic v(xmacro.xcore.xcolumn3.xcell15.q)={vdd} v(xmacro.xcore.xcolumn3.xcell15.qb)=0
.ic v(xmacro.xcore.xcolumn4.xcell15.q)=0 v(xmacro.xcore.xcolumn4.xcell15.qb)={vdd}
.ic v(xmacro.xcore.xcolumn5.xcell15.q)={vdd} v(xmacro.xcore.xcolumn5.xcell15.qb)=0
.ic v(xmacro.xcore.xcolumn6.xcell15.q)=0 v(xmacro.xcore.xcolumn6.xcell15.qb)={vdd}
.ic v(xmacro.xcore.xcolumn7.xcell15.q)={vdd} v(xmacro.xcore.xcolumn7.xcell15.qb)=0
.ic v(xmacro.xcore.xcolumn8.xcell15.q)=0 v(xmacro.xcore.xcolumn8.xcell15.qb)={vdd}
.ic v(xmacro.xcore.xcolumn9.xcell15.q)={vdd} v(xmacro.xcore.xcolumn9.xcell15.qb)=0
.ic v(xmacro.xcore.xcolumn10.xcell15.q)=0 v(xmacro.xcore.xcolumn10.xcell15.qb)={vdd}
.ic v(xmacro.xcore.xcolumn11.xcell15.q)={vdd} v(xmacro.xcore.xcolumn11.xcell15.qb)=0
.ic v(xmacro.xcore.xcolumn12.xcell15.q)=0 v(xmacro.xcore.xcolumn12.xcell15.qb)={vdd}
.ic v(xmacro.xcore.xcolumn13.xcell15.q)={vdd} v(xmacro.xcore.xcolumn13.xcell15.qb)=0
.ic v(xmacro.xcore.xcolumn14.xcell15.q)=0 v(xmacro.xcore.xcolumn14.xcell15.qb)={vdd}

.option method=gear
* A 1 TOhm shunt on every node (about 1 pA) keeps the solver off the tiny pivots of the cold
* slow corner, which made each iteration three times slower, and got fs at 85 C past a
* timestep failure at a clock edge late in the run.
.option rshunt=1e12
* ngspice's default reltol here: the sign-off default of 1e-4 more than doubles the CPU time
* of the long runs (17 against 7.9 minutes at typical) and moved the access time by 2 %.
.option reltol=1e-3
* A charge tolerance of 1e-15 C, not ngspice's 1e-14: even with every cell set from the bench,
* the default stopped the CI run at tt, 1.08 V, -40 C with "timestep too small" (the design
* failures, "Default charge tolerance lost a third time"). It costs about 1.7 times the CPU time.
.option chgtol=1e-15
* A 1 ns step ceiling, not 0.5 ns: the solver's own error control sets the step at the edges,
* and at typical this moved the access time by 0.06 % and cut the CPU time by 13 %.
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd)
.tran 50p {tstop} 0 1n

.control
set num_threads=1
run
* CPU time of this run, for run_minutes
shell python3 $ROOT/arasnap/cpu_time.py
set wr_singlescale
set wr_vecnames
wrdata pattern.out v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd)
.endc
.end
