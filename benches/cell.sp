citram4 cell bench: trip points, write ceiling, write and disturb limits, reach
* One cell4t with its bit lines at VDDA and V_BL and its word lines driven with
* 0.5 ns edges. The lines come through 5 kohm and 40 fF, about the held line's output
* impedance (fvf_loop) and a bit line's load, and the word lines through 500 ohm. Inverter B of the cell (MPB, MNB) is repeated as a kit-device
* replica for the static trip points, and an NMOS of the cell's size for the
* threshold at the trip point.

.param vbl_drop=0.35 vblb_drop=0 vwl=0.7 ovs=0 vblx={vdd-vbl_drop} vhi={vdd-0.05} vsup={vdd-vbl_drop}
.param vnode=0.5

* CELL UNDER TEST
* ovs is the row driver's overshoot, which decays over 1.5 ns after the rise.
vdda vdda 0 {vdd}
vblb blb_src 0 {vdd-vblb_drop}
vbl bl_src 0 pwl(0 {vdd} 1n {vdd} 2n {vblx})
rbl bl_src bl 5k
rblb blb_src blb 5k
cbl bl 0 40f
cblb blb 0 40f
vwlw wlw 0 0
vwl wl_src 0 pwl(0 0 3n 0 3.5n {vwl+ovs} 5n {vwl} 13n {vwl} 13.5n 0)
rwl wl_src wlrw 500
xcell bl blb wlrw wlw vdda 0 cell4t

* REPLICA OF INVERTER B FOR THE STATIC TRIP POINT
vsup sup 0 {vsup}
vin rin 0 0
xrp rout rin sup vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn rout rin 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PASS NMOS THRESHOLD WITH ITS SOURCE AT A GIVEN NODE VOLTAGE
vtg tg 0 {vnode}
vts ts 0 {vnode}
vtd td 0 {vdd}
xtn td tg ts 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
set num_threads=1
* threshold criterion: 100 nA * W/L of the cell NMOS
set icrit = 168e-9

* static trip points, inverter fed from VDDA - 50 mV and from each V_BL code
op
let vddnow = v(vdda)
set vddv = $&vddnow
let vsupv = $vddv -0.05
alterparam vsup = $&vsupv
reset
dc vin 0 1.2 0.002
let gap = v(rout)-v(rin)
meas dc trip_hi when gap=0
echo "trip_hi_v = $&trip_hi"

set codes = ( 0 1 2 3 4 5 6 7 )
foreach code $codes
  let vsupv = $vddv -0.2-0.05*$code
  set vsupx = $&vsupv
  alterparam vsup = $vsupx
  reset
  dc vin 0 1.2 0.002
  let gap = v(rout)-v(rin)
  meas dc trip when gap=0
  set tripx = $&trip
  alterparam vnode = $tripx
  reset
  dc vtg 0 1.98 0.002
  let idn = -i(vtd)
  meas dc vgate when idn=$icrit
  let ceil = $vsupx -(vgate-$tripx )
  let margin = (ceil-$tripx )*1000
  echo "trip_v_code$code = $tripx"
  echo "ceiling_margin_mv_code$code = $&margin"
end

* dynamic write limit at the design code 3, then disturb limit, 10 mV steps
set wr = -1
alterparam vbl_drop = 0.35
let vw = 0.40
set vwx = $&vw
while vw < 1.30
  alterparam vwl = $vwx
  reset
  tran 20p 16n
  let fin = v(xcell.dn)[length(v(xcell.dn))-1]-v(xcell.dnb)[length(v(xcell.dnb))-1]
  if fin > 0
    set wr = $vwx
    break
  end
  let vw = $vwx +0.01
  set vwx = $&vw
end
set di = -1
alterparam vbl_drop = 0.05
let vw = 0.40
set vwx = $&vw
while vw < 1.30
  alterparam vwl = $vwx
  reset
  tran 20p 16n
  let fin = v(xcell.dn)[length(v(xcell.dn))-1]-v(xcell.dnb)[length(v(xcell.dnb))-1]
  if fin > 0
    set di = $vwx
    break
  end
  let vw = $vwx +0.01
  set vwx = $&vw
end
echo "write_limit_v = $wr"
let dl = $di -0.01
echo "disturb_limit_v = $&dl"
let win = (dl-$wr )*1000
echo "window_mv = $&win"
let centre = (dl+$wr )/2
set centrex = $&centre
echo "window_centre_v = $centrex"

* disturb limit again with both lines at the sensing level, 60 mV below VDDA as the
* read path holds them, and the word line with the row driver's 100 mV overshoot
set dv = -1
alterparam vbl_drop = 0.06
alterparam vblb_drop = 0.06
alterparam ovs = 0.1
let vw = 0.40
set vwx = $&vw
while vw < 1.30
  alterparam vwl = $vwx
  reset
  tran 20p 16n
  let fin = v(xcell.dn)[length(v(xcell.dn))-1]-v(xcell.dnb)[length(v(xcell.dnb))-1]
  if fin > 0
    set dv = $vwx
    break
  end
  let vw = $vwx +0.01
  set vwx = $&vw
end
let dlv = $dv -0.01
echo "disturb_limit_vs_v = $&dlv"
let winvs = (dlv-$wr )*1000
echo "window_vs_mv = $&winvs"
alterparam vblb_drop = 0
alterparam ovs = 0

* most an NMOS pull-up from VDD gives, threshold with its source at the centre
alterparam vnode = $centrex
reset
dc vtg 0 1.98 0.002
let idn = -i(vtd)
meas dc vgate2 when idn=$icrit
let reach = $vddv -(vgate2-$centrex )
let headroom = (reach-$centrex )*1000
echo "vwl_reach_v = $&reach"
echo "reach_headroom_mv = $&headroom"

* read current of a 0-cell at the window centre, bit lines at VDDA
alterparam vbl_drop = 0
alterparam vwl = $centrex
reset
tran 20p 12n
meas tran iread find i(vbl) at=11n
let iread_ua = -iread*1e6
echo "read_current_ua = $&iread_ua"

* half-select: a stored 0 with BL at the lowest V_BL (code 7) and word lines low
alterparam vbl_drop = 0.55
alterparam vwl = 0
reset
tran 50p 40n
let hold = v(xcell.dnb)[length(v(xcell.dnb))-1]-v(xcell.dn)[length(v(xcell.dn))-1]
echo "halfselect_hold_v = $&hold"
.endc
.ic v(xcell.dn)=0
.end
