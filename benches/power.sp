Arasnap read power at 50 MHz, row 15
.include ../cells/arasnap.sp
.include ../build/power_stimulus.sp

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
.save v(vdd) i(vsupply) v(q0) v(q7)
.tran 50p {tstop} 0 500p

* the last four reads, from the edge of cycle 4 to that of cycle 8
.control
set num_threads=1
run
let supply_power = -v(vdd) * i(vsupply)
meas tran power_avg avg supply_power from=160n to=240n
meas tran q7_30 find v(q7) at=179n
meas tran q7_31 find v(q7) at=199n
let read_mw = power_avg * 1e3
echo "read_mw = $&read_mw"
echo "q7_read30 = $&q7_30"
echo "q7_read31 = $&q7_31"
shell python3 $ROOT/arasnap/cpu_time.py
.endc
.end
