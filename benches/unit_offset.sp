* Arasnap column-pair unit alone, sense offset referred to the selected leg's bitlines
.include ../cells/arasnap_unit.sp

* BL1 minus BLB1, set by the search below
* the lower line drops and the other stays at VDD, as in a read
.param diff=0
.param vbl={vdd - max(0, -diff)}
.param vblb={vdd - max(0, diff)}

* supply and controls, 100 ohm source and 100 ps edges
VDD VDD 0 PWL(0 0 0.5n {vdd})
VRST RSTs 0 PWL(0 0 1n 0 1.1n {vdd})
VPCH PCHs 0 PWL(0 0 2n 0 2.1n {vdd})
* Leg 1 is selected from the supply ramp on and held, as the global select is static through a
* read. Selected at the precharge's end, as in the slice's offset bench, the leg opened late on
* the extracted unit: its select's NOR pull-up had charged LSEL1 to 0.87 V by 2.95 ns at tt, and
* to 0.91 V of 1.08 V at ss, -40 C from a select at 1.1 ns, so DL and DLB still sat 0.16 V
* above VDD from the precharge release when SAE rose.
VSEL1 SEL1s 0 PWL(0 0 0.5n {vdd})
VSAE SAEs 0 PWL(0 0 3n 0 3.1n {vdd})
RRST RSTs RST_N 100
RPCH PCHs PCH_N 100
RSEL1 SEL1s SEL1 100
RSAE SAEs SAE 100
RSEL0 SEL0 0 100
RWEN WEN 0 100
RD D 0 100

* The unit has no cells on its bitlines, so the drive lets go as SAE rises: the lines then
* float on their own capacitance and take the latch's kickback as the array's lines would.
VBL BLs 0 PWL(0 0 0.5n {vdd} 2.1n {vdd} 2.2n {vbl})
VBLB BLBs 0 PWL(0 0 0.5n {vdd} 2.1n {vdd} 2.2n {vblb})
VDRIVE DRIVE 0 PWL(0 1 3n 1 3.01n 0)
SBL BLs BL1 DRIVE 0 DRIVER
SBLB BLBs BLB1 DRIVE 0 DRIVER
.model DRIVER sw vt=0.5 vh=0.1 ron=1k roff=1e12

* column 0 idles precharged
VBL0 BL0s 0 PWL(0 0 0.5n {vdd})
RBL0 BL0s BL0 1k
RBLB0 BL0s BLB0 1k

XUNIT BL0 BLB0 BL1 BLB1 DL DLB PCH_N SEL0 SEL1 WEN D SAE RST_N Q VDD 0 arasnap_unit

* flip-flop input and wire
CQ Q 0 12f

.control
option method=gear
save v(q) v(vdd)

* Every step is its own transient from the supply ramp, run to 10 ns: on the extracted unit SAE
* to Q takes 3.2 ns at ss, 1.08 V, -40 C, most of it in the local select and first-tail enable
* gates under their drawn wire. Intermediate values stay in vectors and are never printed,
* because every printed name is read as a figure.
let lo = -0.1
let hi = 0.1
let ok = 1

* the two ends must decide each way
alterparam diff=0.1
reset
tran 5p 10n
let npt = length(time)
if v(q)[npt-1] < 0.5*v(vdd)[npt-1]
  let ok = 0
end
destroy all
alterparam diff=-0.1
reset
tran 5p 10n
let npt = length(time)
if v(q)[npt-1] > 0.5*v(vdd)[npt-1]
  let ok = 0
end
destroy all

* bisection, 16 steps over 200 mV, to about 3 uV
let step = 0
while step < 16
  let mid = 0.5*(lo + hi)
  alterparam diff=$&mid
  reset
  tran 5p 10n
  let npt = length(time)
  if v(q)[npt-1] > 0.5*v(vdd)[npt-1]
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end

if ok > 0
  let offset = 500*(lo + hi)
  echo "offset_mv = $&offset"
else
  echo "search did not bracket the offset within 100 mV"
end
shell python3 $ROOT/arasnap/cpu_time.py
.endc
.end
