Arasnap read power split by block: the power bench with one supply source a block
.include ../build/arasnap_split.sp
.include ../build/power_stimulus.sp

XMACRO clk rst_n ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 q4 q5 q6 q7
+ vdd_ctrl vdd_timing vdd_rowdec vdd_array vdd_slice
+ vdd_unit0 vdd_unit1 vdd_unit2 vdd_unit3 vdd_unit4 vdd_unit5 vdd_unit6 0 arasnap_split

* each block's supply from the bench's, through a meter
VCTRL vdd vdd_ctrl 0
VTIMING vdd vdd_timing 0
VROWDEC vdd vdd_rowdec 0
VARRAY vdd vdd_array 0
VSLICE vdd vdd_slice 0
VUNIT0 vdd vdd_unit0 0
VUNIT1 vdd vdd_unit1 0
VUNIT2 vdd vdd_unit2 0
VUNIT3 vdd vdd_unit3 0
VUNIT4 vdd vdd_unit4 0
VUNIT5 vdd vdd_unit5 0
VUNIT6 vdd vdd_unit6 0

* Q load: a kit flip-flop D pin (1.55 fF, typical Liberty) and 10 fF of wire
CQ0 q0 0 11.6f
CQ1 q1 0 11.6f
CQ2 q2 0 11.6f
CQ3 q3 0 11.6f
CQ4 q4 0 11.6f
CQ5 q5 0 11.6f
CQ6 q6 0 11.6f
CQ7 q7 0 11.6f

* the power bench's options
.option method=gear
.option rshunt=1e12
.option reltol=1e-3
.save v(vdd) i(vsupply) i(vctrl) i(vtiming) i(vrowdec) i(varray) i(vslice)
+ i(vunit0) i(vunit1) i(vunit2) i(vunit3) i(vunit4) i(vunit5) i(vunit6)
.tran 50p {tstop} 0 500p

* charge a read in pC over the power bench's last four reads
.control
set num_threads=1
run
let read_period = 20e-9
meas tran supply_avg avg i(vsupply) from=160n to=240n
meas tran ctrl_avg avg i(vctrl) from=160n to=240n
meas tran timing_avg avg i(vtiming) from=160n to=240n
meas tran rowdec_avg avg i(vrowdec) from=160n to=240n
meas tran array_avg avg i(varray) from=160n to=240n
meas tran slice_avg avg i(vslice) from=160n to=240n
let units_avg = 0
foreach unit 0 1 2 3 4 5 6
  meas tran unit_avg avg i(vunit$unit) from=160n to=240n
  let units_avg = units_avg + unit_avg
end
let total_pc = -supply_avg * read_period * 1e12
let ctrl_pc = ctrl_avg * read_period * 1e12
let timing_pc = timing_avg * read_period * 1e12
let rowdec_pc = rowdec_avg * read_period * 1e12
let array_pc = array_avg * read_period * 1e12
let slice_pc = slice_avg * read_period * 1e12
let unit_pc = units_avg / 7 * read_period * 1e12
echo "total_pc = $&total_pc"
echo "ctrl_pc = $&ctrl_pc"
echo "timing_pc = $&timing_pc"
echo "rowdec_pc = $&rowdec_pc"
echo "array_pc = $&array_pc"
echo "slice_pc = $&slice_pc"
echo "unit_pc = $&unit_pc"
shell python3 $ROOT/arasnap/cpu_time.py
.endc
.end
