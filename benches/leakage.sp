* Arasnap array standby leakage, one column of 16 cells with its precharge
.include ../cells/arasnap_bitcell.sp
.include ../cells/arasnap_precharge.sp

* supply, precharge on, every wordline low through 100 ohm
VDD VDD 0 {vdd}
RPCH PCH_N 0 100
RWL0 WL0 0 100
RWL1 WL1 0 100
RWL2 WL2 0 100
RWL3 WL3 0 100
RWL4 WL4 0 100
RWL5 WL5 0 100
RWL6 WL6 0 100
RWL7 WL7 0 100
RWL8 WL8 0 100
RWL9 WL9 0 100
RWL10 WL10 0 100
RWL11 WL11 0 100
RWL12 WL12 0 100
RWL13 WL13 0 100
RWL14 WL14 0 100
RWL15 WL15 0 100

XPRE BL BLB PCH_N VDD arasnap_precharge
XCELL0 BL BLB WL0 VDD 0 arasnap_bitcell
XCELL1 BL BLB WL1 VDD 0 arasnap_bitcell
XCELL2 BL BLB WL2 VDD 0 arasnap_bitcell
XCELL3 BL BLB WL3 VDD 0 arasnap_bitcell
XCELL4 BL BLB WL4 VDD 0 arasnap_bitcell
XCELL5 BL BLB WL5 VDD 0 arasnap_bitcell
XCELL6 BL BLB WL6 VDD 0 arasnap_bitcell
XCELL7 BL BLB WL7 VDD 0 arasnap_bitcell
XCELL8 BL BLB WL8 VDD 0 arasnap_bitcell
XCELL9 BL BLB WL9 VDD 0 arasnap_bitcell
XCELL10 BL BLB WL10 VDD 0 arasnap_bitcell
XCELL11 BL BLB WL11 VDD 0 arasnap_bitcell
XCELL12 BL BLB WL12 VDD 0 arasnap_bitcell
XCELL13 BL BLB WL13 VDD 0 arasnap_bitcell
XCELL14 BL BLB WL14 VDD 0 arasnap_bitcell
XCELL15 BL BLB WL15 VDD 0 arasnap_bitcell

* alternating data, even rows Q = 0, set at full rail from the first point
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0

.tran 1n 200n

* current averaged after settling, then every cell checked within 10 % of the rail it was set to
.control
run
meas tran ivdd avg i(VDD) from=100n to=200n
let last = length(time) - 1
let top = v(vdd)[last]
let bad = 0
let bad = bad + (v(xcell0.q)[last] gt 0.1 * top) + (v(xcell0.qb)[last] lt 0.9 * top)
let bad = bad + (v(xcell1.qb)[last] gt 0.1 * top) + (v(xcell1.q)[last] lt 0.9 * top)
let bad = bad + (v(xcell2.q)[last] gt 0.1 * top) + (v(xcell2.qb)[last] lt 0.9 * top)
let bad = bad + (v(xcell3.qb)[last] gt 0.1 * top) + (v(xcell3.q)[last] lt 0.9 * top)
let bad = bad + (v(xcell4.q)[last] gt 0.1 * top) + (v(xcell4.qb)[last] lt 0.9 * top)
let bad = bad + (v(xcell5.qb)[last] gt 0.1 * top) + (v(xcell5.q)[last] lt 0.9 * top)
let bad = bad + (v(xcell6.q)[last] gt 0.1 * top) + (v(xcell6.qb)[last] lt 0.9 * top)
let bad = bad + (v(xcell7.qb)[last] gt 0.1 * top) + (v(xcell7.q)[last] lt 0.9 * top)
let bad = bad + (v(xcell8.q)[last] gt 0.1 * top) + (v(xcell8.qb)[last] lt 0.9 * top)
let bad = bad + (v(xcell9.qb)[last] gt 0.1 * top) + (v(xcell9.q)[last] lt 0.9 * top)
let bad = bad + (v(xcell10.q)[last] gt 0.1 * top) + (v(xcell10.qb)[last] lt 0.9 * top)
let bad = bad + (v(xcell11.qb)[last] gt 0.1 * top) + (v(xcell11.q)[last] lt 0.9 * top)
let bad = bad + (v(xcell12.q)[last] gt 0.1 * top) + (v(xcell12.qb)[last] lt 0.9 * top)
let bad = bad + (v(xcell13.qb)[last] gt 0.1 * top) + (v(xcell13.q)[last] lt 0.9 * top)
let bad = bad + (v(xcell14.q)[last] gt 0.1 * top) + (v(xcell14.qb)[last] lt 0.9 * top)
let bad = bad + (v(xcell15.qb)[last] gt 0.1 * top) + (v(xcell15.q)[last] lt 0.9 * top)
let states_ok = bad eq 0
let leak_na_per_bit = -ivdd / 16 * 1e9
print states_ok
print leak_na_per_bit
shell python3 $ROOT/arasnap/cpu_time.py
.endc
.end
