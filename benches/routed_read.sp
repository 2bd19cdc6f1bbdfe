Arasnap reads of row 14 then row 15 with opposite data, routed control logic
* Run by arasnap/routed_read.py, which supplies the models, the ctrl netlist, vdd and temperature.
.include ../cells/arasnap.sp

* stimulus
* Writes 0x80 to address 29 (row 14) and 0x7F to address 31 (row 15) at 5 and 25 ns, then
* reads 29, 31 and 29 at 45, 65 and 85 ns. Column 15 holds bit 7 of both words.
VDD vdd 0 {vdd}
VRST rst_src 0 PWL(0 0 2n 0 2.1n {vdd})
VCLK clk_src 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
VCE ce_src 0 PWL(0 0 3n 0 3.1n {vdd})
VWE we_src 0 PWL(0 {vdd} 43n {vdd} 43.1n 0)
VA1 a1_src 0 PWL(0 0 23n 0 23.1n {vdd} 43n {vdd} 43.1n 0 63n 0 63.1n {vdd} 83n {vdd} 83.1n 0)
VHI hi_src 0 {vdd}
VD7 d7_src 0 PWL(0 {vdd} 23n {vdd} 23.1n 0)
VDL dl_src 0 PWL(0 0 23n 0 23.1n {vdd})
RRST rst_src rst_n 200
RCLK clk_src clk 200
RCE ce_src ce 200
RWE we_src we 200
RA0 hi_src a0 200
RA1 a1_src a1 200
RA2 hi_src a2 200
RA3 hi_src a3 200
RA4 hi_src a4 200
RD0 dl_src d0 200
RD1 dl_src d1 200
RD2 dl_src d2 200
RD3 dl_src d3 200
RD4 dl_src d4 200
RD5 dl_src d5 200
RD6 dl_src d6 200
RD7 d7_src d7 200

XMACRO clk rst_n ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 arasnap

* Q load: a kit flip-flop D pin and 10 fF of wire
CQ7 q7 0 11.6f

.option method=gear
.option rshunt=1e12
.option chgtol=1e-15
.tran 10p 100n 0 200p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata routed_read.dat v(clk) v(q7) v(xmacro.xcore.wlen) v(xmacro.ra0) v(xmacro.ra1) v(xmacro.ra2) v(xmacro.ra3) v(xmacro.xcore.xrowdec.pa0) v(xmacro.xcore.xrowdec.pa1) v(xmacro.xcore.xrowdec.pa2) v(xmacro.xcore.xrowdec.pa3) v(xmacro.xcore.xrowdec.pb0) v(xmacro.xcore.xrowdec.pb1) v(xmacro.xcore.xrowdec.pb2) v(xmacro.xcore.xrowdec.pb3)
quit
.endc
.end
