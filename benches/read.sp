Arasnap short read: cell (15, 15) against 15 cells holding the opposing data
.include ../cells/arasnap.sp

* The core is driven behind its control registers: RD, WR, CA, RA and WD switch 0.25 ns
* after each clock edge, about a kit flip-flop's clock-to-output, through 200 ohm.
* Cycle 1 writes 1 into bit 7 of address 31, cycle 2 reads address 30 and cycle 3 reads
* address 31 back, so both reads change column: leg 0 opens after leg 1, then leg 1 after
* leg 0. The figures below are those of cycle 3. Column 15's other cells start at Q = 0, so
* their access devices leak BL down against the read.
VDD vdd 0 {vdd}
VRST rst_src 0 PWL(0 0 2n 0 2.1n {vdd})
VCLK clk_src 0 PWL(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0)
VWR wr_src 0 PWL(0 0 5.25n 0 5.35n {vdd} 25.25n {vdd} 25.35n 0)
VRD rd_src 0 PWL(0 0 25.25n 0 25.35n {vdd})
VCA ca_src 0 PWL(0 0 5.25n 0 5.35n {vdd} 25.25n {vdd} 25.35n 0 45.25n 0 45.35n {vdd})
VADR adr_src 0 PWL(0 0 5.25n 0 5.35n {vdd})
VDATA data_src 0 PWL(0 0 5.25n 0 5.35n {vdd})
RRST rst_src rst_n 200
RCLK clk_src clk 200
RWR wr_src wr 200
RRD rd_src rd 200
RCA ca_src ca 200
RRA0 adr_src ra0 200
RRA1 adr_src ra1 200
RRA2 adr_src ra2 200
RRA3 adr_src ra3 200

* write word 0x95: bit 7 set, the rest of row 15 mixed
RWD0 data_src wd0 200
RWD1 wd1 0 200
RWD2 data_src wd2 200
RWD3 wd3 0 200
RWD4 data_src wd4 200
RWD5 wd5 0 200
RWD6 wd6 0 200
RWD7 data_src wd7 200

XCORE clk rst_n rd wr ca ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7
+ q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 arasnap_core

* Q load: a kit flip-flop D pin and 10 fF of wire
CQ0 q0 0 11.6f
CQ1 q1 0 11.6f
CQ2 q2 0 11.6f
CQ3 q3 0 11.6f
CQ4 q4 0 11.6f
CQ5 q5 0 11.6f
CQ6 q6 0 11.6f
CQ7 q7 0 11.6f

* opposing data in column 15, and cell 15 holding the old value
* The slice is simulated from its flat extraction, where cell n's storage nodes are
* xcelln_q and xcelln_qb, so the bench runs on the drawn slice only.
.ic v(xcore.xslice.xcell0_q)=0 v(xcore.xslice.xcell0_qb)={vdd}
.ic v(xcore.xslice.xcell1_q)=0 v(xcore.xslice.xcell1_qb)={vdd}
.ic v(xcore.xslice.xcell2_q)=0 v(xcore.xslice.xcell2_qb)={vdd}
.ic v(xcore.xslice.xcell3_q)=0 v(xcore.xslice.xcell3_qb)={vdd}
.ic v(xcore.xslice.xcell4_q)=0 v(xcore.xslice.xcell4_qb)={vdd}
.ic v(xcore.xslice.xcell5_q)=0 v(xcore.xslice.xcell5_qb)={vdd}
.ic v(xcore.xslice.xcell6_q)=0 v(xcore.xslice.xcell6_qb)={vdd}
.ic v(xcore.xslice.xcell7_q)=0 v(xcore.xslice.xcell7_qb)={vdd}
.ic v(xcore.xslice.xcell8_q)=0 v(xcore.xslice.xcell8_qb)={vdd}
.ic v(xcore.xslice.xcell9_q)=0 v(xcore.xslice.xcell9_qb)={vdd}
.ic v(xcore.xslice.xcell10_q)=0 v(xcore.xslice.xcell10_qb)={vdd}
.ic v(xcore.xslice.xcell11_q)=0 v(xcore.xslice.xcell11_qb)={vdd}
.ic v(xcore.xslice.xcell12_q)=0 v(xcore.xslice.xcell12_qb)={vdd}
.ic v(xcore.xslice.xcell13_q)=0 v(xcore.xslice.xcell13_qb)={vdd}
.ic v(xcore.xslice.xcell14_q)=0 v(xcore.xslice.xcell14_qb)={vdd}
.ic v(xcore.xslice.xcell15_q)=0 v(xcore.xslice.xcell15_qb)={vdd}

* Column 14 shares DL and DLB through its leg, which is off, and its row-15 cell reads as
* well. Left to the operating point its state changed with the corner, and a falling BL14
* couples about 15 mV onto DL. It is set to Q = 0, so BL14 falls beside DL, the worse case.
.ic v(xcore.xcolumn14.xcell15.q)=0 v(xcore.xcolumn14.xcell15.qb)={vdd}

.option method=gear
.option rshunt=1e12
* With column 14's cell set, the run at tt, 1.08 V, -40 C stopped on a timestep at 0.9 ns
* (node rst_n) before anything switched. The pattern bench's charge tolerance cures it.
.option chgtol=1e-15
.save v(vdd) v(clk) v(q7) v(xcore.wl15) v(xcore.sae) v(xcore.bl15) v(xcore.blb15)
+ v(xcore.dl7) v(xcore.dlb7) v(xcore.xslice.xcell0_q) v(xcore.xslice.xcell15_q)
+ v(xcore.xslice.xunit_lsel0) v(xcore.xslice.xunit_lselb0)
+ v(xcore.xslice.xunit_lsel1) v(xcore.xslice.xunit_lselb1) v(xcore.xslice.xunit_xsa_saed)
+ v(xcore.xtiming.rwl) v(xcore.xtiming.taps)
.tran 10p 60n 0 100p

.control
set num_threads=1
run
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level / 2

* the write must have flipped cell 15 and left cell 0 alone, and the read of address 30
* must have left Q at 0
meas tran cell15_q find v(xcore.xslice.xcell15_q) at=24n
meas tran cell0_q find v(xcore.xslice.xcell0_q) at=24n
meas tran q_30 find v(q7) at=44.5n
let cells_ok = (cell15_q gt 0.9 * vdd_level) * (cell0_q lt 0.1 * vdd_level)

* read of address 31: clock, far-end wordline of row 15, sense enable, Q
meas tran t_clk when v(clk)=$&half rise=1 td=44n
meas tran t_wl when v(xcore.wl15)=$&half rise=1 td=44n
meas tran t_sae when v(xcore.sae)=$&half rise=1 td=44n
meas tran t_q when v(q7)=$&half rise=1 td=44n
meas tran t_rwl when v(xcore.xtiming.rwl)=$&half rise=1 td=44n
meas tran t_taps when v(xcore.xtiming.taps)=$&half rise=1 td=44n
meas tran dl_sae find v(xcore.dl7) when v(xcore.sae)=$&half rise=1 td=44n
meas tran dlb_sae find v(xcore.dlb7) when v(xcore.sae)=$&half rise=1 td=44n
meas tran bl_sae find v(xcore.bl15) when v(xcore.sae)=$&half rise=1 td=44n
meas tran blb_sae find v(xcore.blb15) when v(xcore.sae)=$&half rise=1 td=44n
meas tran bl_low min v(xcore.bl15) from=$&t_sae to=55n
meas tran q_end find v(q7) at=59.5n

* Bit 7's leg 1 must be off before the first tail fires. The leg still conducts with its
* gates at mid-rail, so it counts as off once its NMOS gate is below 10 % of VDD and its PMOS
* gate above 90 %. The tail fires when its gate crosses VDD/2.
let low_level = 0.1 * vdd_level
let high_level = 0.9 * vdd_level
meas tran t_lsel when v(xcore.xslice.xunit_lsel1)=$&low_level fall=1 td=44n
meas tran t_lselb when v(xcore.xslice.xunit_lselb1)=$&high_level rise=1 td=44n
meas tran t_tail when v(xcore.xslice.xunit_xsa_saed)=$&half rise=1 td=44n

* The new leg must be open before the far-end wordline rises: its NMOS gate above 90 % of
* VDD and its PMOS gate below 10 %, the later of the two. Both column changes count.
meas tran t_wl_30 when v(xcore.wl15)=$&half rise=1 td=24n
meas tran t_lsel0_open when v(xcore.xslice.xunit_lsel0)=$&high_level rise=1 td=24n
meas tran t_lselb0_open when v(xcore.xslice.xunit_lselb0)=$&low_level fall=1 td=24n
meas tran t_lsel1_open when v(xcore.xslice.xunit_lsel1)=$&high_level rise=1 td=44n
meas tran t_lselb1_open when v(xcore.xslice.xunit_lselb1)=$&low_level fall=1 td=44n

let read_ok = cells_ok * (q_30 lt 0.1 * vdd_level) * (q_end gt 0.9 * vdd_level)
let dv_sae_mv = (dl_sae - dlb_sae) * 1e3
let dv_bl_mv = (bl_sae - blb_sae) * 1e3
let wl_to_sae_ns = (t_sae - t_wl) * 1e9
let access_ns = (t_q - t_clk) * 1e9
let bl_kick_mv = (bl_sae - bl_low) * 1e3
let sae_to_q_ns = (t_q - t_sae) * 1e9
let rwl_to_tap_ps = (t_taps - t_rwl) * 1e12
let tap_to_sae_ps = (t_sae - t_taps) * 1e12
let wl_to_rwl_ps = (t_rwl - t_wl) * 1e12
let t_close = t_lsel
if t_lselb gt t_lsel
  let t_close = t_lselb
end
let leg_to_tail_ps = (t_tail - t_close) * 1e12
let t_open0 = t_lsel0_open
if t_lselb0_open gt t_lsel0_open
  let t_open0 = t_lselb0_open
end
let t_open1 = t_lsel1_open
if t_lselb1_open gt t_lsel1_open
  let t_open1 = t_lselb1_open
end
let leg0_open_ps = (t_wl_30 - t_open0) * 1e12
let leg1_open_ps = (t_wl - t_open1) * 1e12
let leg_open_ps = leg0_open_ps
if leg1_open_ps lt leg0_open_ps
  let leg_open_ps = leg1_open_ps
end
echo "read_ok = $&read_ok"
echo "dv_sae_mv = $&dv_sae_mv"
echo "dv_bl_mv = $&dv_bl_mv"
echo "wl_to_sae_ns = $&wl_to_sae_ns"
echo "read_access_ns = $&access_ns"
echo "bl_kick_mv = $&bl_kick_mv"
echo "sae_to_q_ns = $&sae_to_q_ns"
echo "leg_to_tail_ps = $&leg_to_tail_ps"
echo "leg0_open_ps = $&leg0_open_ps"
echo "leg1_open_ps = $&leg1_open_ps"
echo "leg_open_ps = $&leg_open_ps"
echo "rwl_to_tap_ps = $&rwl_to_tap_ps"
echo "tap_to_sae_ps = $&tap_to_sae_ps"
echo "wl_to_rwl_ps = $&wl_to_rwl_ps"
shell python3 $ROOT/arasnap/cpu_time.py
.endc
.end
