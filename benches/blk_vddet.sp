blk_vddet: VDD detector release, fall-back, low-supply state, REFSET stiffness and idle current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/vddet.spice
.param vdd=1.8

* SUPPLY
* 10 us up, 4 us at the rail, 10 us down, through a few ohms.
vsup sup 0 pwl(0 0 10u {vdd} 14u {vdd} 24u 0)
rsup sup vdd 2
vss vss 0 0

* INPUTS
vpre pre0 0 0
rpre pre0 pre 500

* DEVICE UNDER TEST
xdut vdd vss pre refset ready vddet

* REFSET LOAD
* About 16 cell sources and the line, and 16 read currents of 10 uA from 12 to 13 us.
cref refset 0 200f
iref vdd refset pwl(0 0 12u 0 12.05u 160u 13u 160u 13.05u 0)

.control
set num_threads=1
tran 2n 24u
let dready = v(ready) - 0.5*v(vdd)

* RELEASE AND FALL-BACK
* The last rise before the end of the top is the release, the first fall after it the fall-back.
let trise = -1
let tfall = -1
meas tran trise when dready=0 rise=last from=0 to=14u
meas tran tfall when dready=0 fall=1 td=14u
let vrise = -1
let vfall = -1
if trise > 0
  meas tran vrise find v(vdd) at=trise
end
if tfall > 0
  meas tran vfall find v(vdd) at=tfall
end
let readyend = -1
meas tran readyend find dready at=11.9u

* LOW-SUPPLY STATE ON THE WAY UP
let t04 = -1
let t06 = -1
let t08 = -1
meas tran t04 when v(vdd)=0.4 rise=1
meas tran t06 when v(vdd)=0.6 rise=1
meas tran t08 when v(vdd)=0.8 rise=1
let ready04 = -1
let ready06 = -1
let ready08 = -1
let refset08 = -1
meas tran ready04 find v(ready) at=$&t04
meas tran ready06 find v(ready) at=$&t06
meas tran ready08 find v(ready) at=$&t08
meas tran refset08 find v(refset) at=$&t08

* REFSET STIFFNESS AND IDLE CURRENT
let drop = -1
meas tran drop max v(refset) from=12.2u to=13u
let drop_mv = drop*1000
let idle = 1
meas tran idle avg i(vsup) from=11u to=12u
let idle_ua = -idle*1e6

if trise > 0 & tfall > 0 & readyend > 0 & t08 > 0 & drop >= 0 & idle < 0
  echo "release_v = $&vrise"
  echo "fall_v = $&vfall"
  echo "ready_at_0v4 = $&ready04"
  echo "ready_at_0v6 = $&ready06"
  echo "ready_at_0v8 = $&ready08"
  echo "refset_at_0v8 = $&refset08"
  echo "refset_drop_mv = $&drop_mv"
  echo "idle_ua = $&idle_ua"
else
  echo "error: a measure failed or ready never rose (trise $&trise tfall $&tfall ready at 11.9 us $&readyend)"
end
.endc
.end
