Arasnap WLEN tap against the row address: control logic, timing block and row decoder
* Run by arasnap/wlen_tap.py, which supplies the models, the ctrl netlist, vdd and temperature.
.include ../cells/arasnap_timing.sp
.include ../cells/arasnap_rowdec.sp
.include ../cells/arasnap_wl_load.sp
.include ../build/arasnap_ctrl.sp

* stimulus
* Reads of address 0, 31, 0, 29 and 31 at the rising edges at 5, 25, 45, 65 and 85 ns. The
* row address flips all four bits up, then all down, then goes from row 14 to row 15.
* Inputs change 8 ns after the falling edge, with 100 ps edges through 200 ohm.
VDD vdd 0 {vdd}
VRST rst_src 0 PWL(0 0 2n 0 2.1n {vdd})
VCLK clk_src 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
VCE ce_src 0 PWL(0 0 3n 0 3.1n {vdd})
VWE we_src 0 0
VA0 a0_src 0 PWL(0 0 23n 0 23.1n {vdd} 43n {vdd} 43.1n 0 63n 0 63.1n {vdd})
VA14 a14_src 0 PWL(0 0 23n 0 23.1n {vdd} 43n {vdd} 43.1n 0 63n 0 63.1n {vdd})
VA1 a1_src 0 PWL(0 0 23n 0 23.1n {vdd} 43n {vdd} 43.1n 0 83n 0 83.1n {vdd})
RRST rst_src rst_n 200
RCLK clk_src clk 200
RCE ce_src ce 200
RWE we_src we 200
RA0 a0_src a0 200
RA1 a1_src a1 200
RA2 a14_src a2 200
RA3 a14_src a3 200
RA4 a14_src a4 200
RD0 d0 0 200
RD1 d1 0 200
RD2 d2 0 200
RD3 d3 0 200
RD4 d4 0 200
RD5 d5 0 200
RD6 d6 0 200
RD7 d7 0 200

XCTRL clk rst_n ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ rd wr ca ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 vdd 0 arasnap_ctrl
XTIMING clk rd wr ca pch_n wlen sae wen sel0 sel1 vdd 0 arasnap_timing
XROWDEC ra0 ra1 ra2 ra3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 vdd 0 arasnap_rowdec

* loads of the timing outputs, from the driver notes of the timing block
CPCH pch_n 0 80f
CSAE sae 0 45f
CWEN wen 0 35f
CSEL0 sel0 0 25f
CSEL1 sel1 0 25f
* write data into eight write drivers, 3 um of gate and wire each
CWD0 wd0 0 6f
CWD1 wd1 0 6f
CWD2 wd2 0 6f
CWD3 wd3 0 6f
CWD4 wd4 0 6f
CWD5 wd5 0 6f
CWD6 wd6 0 6f
CWD7 wd7 0 6f

* wordlines of rows 13 to 15, each with its row's gates and wire; the others unloaded
XWL13 wl13 vdd 0 arasnap_wl_load
XWL14 wl14 vdd 0 arasnap_wl_load
XWL15 wl15 vdd 0 arasnap_wl_load
CWL13 wl13 0 20f
CWL14 wl14 0 20f
CWL15 wl15 0 20f

.option method=gear
.option rshunt=1e12
.save v(clk) v(wlen) v(ra0) v(ra1) v(ra2) v(ra3) v(rd) v(ca)
+ v(xrowdec.pa0) v(xrowdec.pa1) v(xrowdec.pa2) v(xrowdec.pa3)
+ v(xrowdec.pb0) v(xrowdec.pb1) v(xrowdec.pb2) v(xrowdec.pb3) v(wl14) v(wl15)
.tran 10p 100n 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wlen_tap.dat v(clk) v(wlen) v(ra0) v(ra1) v(ra2) v(ra3) v(rd) v(ca) v(xrowdec.pa0) v(xrowdec.pa1) v(xrowdec.pa2) v(xrowdec.pa3) v(xrowdec.pb0) v(xrowdec.pb1) v(xrowdec.pb2) v(xrowdec.pb3) v(wl14) v(wl15)
quit
.endc
.end
