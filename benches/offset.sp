* Arasnap sense amplifier input offset, referred to column 15's bitlines
.include ../cells/arasnap_slice.sp

* BL minus BLB, set by the search below
* the lower line drops and the other stays at VDD, as in a read
.param diff=0
.param vbl={vdd - max(0, -diff)}
.param vblb={vdd - max(0, diff)}

* supply and controls, 100 ohm source and 100 ps edges
VDD VDD 0 PWL(0 0 0.5n {vdd})
VRST RSTs 0 PWL(0 0 1n 0 1.1n {vdd})
VPCH PCHs 0 PWL(0 0 2n 0 2.1n {vdd})
* leg 15 is selected from the precharge on; its unit opens it locally as SAE rises, so the data
* lines float from there on and the latch's kickback lands on them as in a read
VSEL1 SEL1s 0 PWL(0 0 2n 0 2.1n {vdd})
VSAE SAEs 0 PWL(0 0 3n 0 3.1n {vdd})
RRST RSTs RST_N 100
RPCH PCHs PCH_N 100
RSEL1 SEL1s SEL1 100
RSAE SAEs SAE 100
RSEL0 SEL0 0 100
RWEN WEN 0 100
RD D 0 100

* bitline drive through 1 kohm, stepped after the precharge is released
VBL BLs 0 PWL(0 0 0.5n {vdd} 2.1n {vdd} 2.2n {vbl})
VBLB BLBs 0 PWL(0 0 0.5n {vdd} 2.1n {vdd} 2.2n {vblb})
RBL BLs BL 1k
RBLB BLBs BLB 1k

* column 14 idles precharged
VBL14 BL14s 0 PWL(0 0 0.5n {vdd})
RBL14 BL14s BL14 1k
RBLB14 BL14s BLB14 1k

* every wordline low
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

XSLICE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL BLB BL14 BLB14 DL DLB PCH_N SEL0 SEL1 WEN D SAE RST_N Q VDD 0 arasnap_slice

* flip-flop input and wire
CQ Q 0 12f

.control
option method=gear
save v(q) v(vdd)

* Every step is its own transient from the supply ramp, run to 6 ns: on the drawn slice SAE to
* Q takes up to 1.8 ns at ss, 1.08 V. Intermediate values stay in vectors and are never
* printed, because every printed name is read as a figure.
let lo = -0.1
let hi = 0.1
let ok = 1

* the two ends must decide each way
alterparam diff=0.1
reset
tran 5p 6n
let npt = length(time)
if v(q)[npt-1] < 0.5*v(vdd)[npt-1]
  let ok = 0
end
destroy all
alterparam diff=-0.1
reset
tran 5p 6n
let npt = length(time)
if v(q)[npt-1] > 0.5*v(vdd)[npt-1]
  let ok = 0
end
destroy all

* bisection, 12 steps over 200 mV
let step = 0
while step < 12
  let mid = 0.5*(lo + hi)
  alterparam diff=$&mid
  reset
  tran 5p 6n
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
