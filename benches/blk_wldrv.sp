blk_wldrv: word-line driver, V_WL per code, rise time and pull-down drop
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/wldrv.spice
.include build/xschem/wlladder.spice
.include build/xschem/wlbias.spice
.include benches/wlidle.sp
.include build/xschem/cell4t.spice
.param vdd=1.8
.param tb0=0 tb1=0 tb2=0 ileak=0
* drift=1 (plain runs through make) adds a pass at 25 C for the drift of each code; sign-off
* runs hold the corner's temperature throughout, so they leave it out.
.csparam drift=0

* SUPPLIES
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0

* INPUTS
* Enable edge of 100 ps through 500 ohm, like a gate of the decoder.
vsa sa0 0 {vdd}
vsb sb0 0 {vdd}
ven en0 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)
rsa sa0 sa 500
rsb sb0 sb 500
ren en0 en 500
vt0 t0 0 {vdd*(1-tb0)}
vt1 t1 0 {vdd*(1-tb1)}
vt2 t2 0 {vdd*(1-tb2)}

* DEVICE UNDER TEST, ITS PHASE'S LADDER AND THE BIAS OF THE LADDER'S SOURCE
* The bias starts in the operating point, so the transients start from it (no uic).
xdut sa sb en vm vp wl0 vdd vss wldrv
xladder vm vp pb t0 t1 t2 vdd vss wlladder
xbias pb vdd vss wlbias

* OTHER DRIVERS OF THE PHASE, DESELECTED ON THE SAME VM AND VP (benches/wlidle.sp)
xidle vm vp vdd vss wlidle15

* WORD LINE: 16 SLICES OF WIRE AND CELLS
* Upper metal 0.5 um wide, about 1 ohm and 1 fF per slice.
rw1 wl0 wl1 1
rw2 wl1 wl2 1
rw3 wl2 wl3 1
rw4 wl3 wl4 1
rw5 wl4 wl5 1
rw6 wl5 wl6 1
rw7 wl6 wl7 1
rw8 wl7 wl8 1
rw9 wl8 wl9 1
rw10 wl9 wl10 1
rw11 wl10 wl11 1
rw12 wl11 wl12 1
rw13 wl12 wl13 1
rw14 wl13 wl14 1
rw15 wl14 wl15 1
rw16 wl15 wl16 1
cw1 wl1 0 1f
cw2 wl2 0 1f
cw3 wl3 0 1f
cw4 wl4 0 1f
cw5 wl5 0 1f
cw6 wl6 0 1f
cw7 wl7 0 1f
cw8 wl8 0 1f
cw9 wl9 0 1f
cw10 wl10 0 1f
cw11 wl11 0 1f
cw12 wl12 0 1f
cw13 wl13 0 1f
cw14 wl14 0 1f
cw15 wl15 0 1f
cw16 wl16 0 1f
* Every cell stores 0, the heaviest load: MNA is on and hangs DN on the line.
xc1 vdda vdda wl1 vss vdda vss cell4t
xc2 vdda vdda wl2 vss vdda vss cell4t
xc3 vdda vdda wl3 vss vdda vss cell4t
xc4 vdda vdda wl4 vss vdda vss cell4t
xc5 vdda vdda wl5 vss vdda vss cell4t
xc6 vdda vdda wl6 vss vdda vss cell4t
xc7 vdda vdda wl7 vss vdda vss cell4t
xc8 vdda vdda wl8 vss vdda vss cell4t
xc9 vdda vdda wl9 vss vdda vss cell4t
xc10 vdda vdda wl10 vss vdda vss cell4t
xc11 vdda vdda wl11 vss vdda vss cell4t
xc12 vdda vdda wl12 vss vdda vss cell4t
xc13 vdda vdda wl13 vss vdda vss cell4t
xc14 vdda vdda wl14 vss vdda vss cell4t
xc15 vdda vdda wl15 vss vdda vss cell4t
xc16 vdda vdda wl16 vss vdda vss cell4t
.ic v(xc1.dn)=0 v(xc1.dnb)={vdd}
.ic v(xc2.dn)=0 v(xc2.dnb)={vdd}
.ic v(xc3.dn)=0 v(xc3.dnb)={vdd}
.ic v(xc4.dn)=0 v(xc4.dnb)={vdd}
.ic v(xc5.dn)=0 v(xc5.dnb)={vdd}
.ic v(xc6.dn)=0 v(xc6.dnb)={vdd}
.ic v(xc7.dn)=0 v(xc7.dnb)={vdd}
.ic v(xc8.dn)=0 v(xc8.dnb)={vdd}
.ic v(xc9.dn)=0 v(xc9.dnb)={vdd}
.ic v(xc10.dn)=0 v(xc10.dnb)={vdd}
.ic v(xc11.dn)=0 v(xc11.dnb)={vdd}
.ic v(xc12.dn)=0 v(xc12.dnb)={vdd}
.ic v(xc13.dn)=0 v(xc13.dnb)={vdd}
.ic v(xc14.dn)=0 v(xc14.dnb)={vdd}
.ic v(xc15.dn)=0 v(xc15.dnb)={vdd}
.ic v(xc16.dn)=0 v(xc16.dnb)={vdd}

* CELL CURRENTS INTO THE DESELECTED LINE
* 10 uA a cell from 17 ns, once the boost timer has settled, to check the pull-down drop.
i1 0 wl1 pwl(0 0 17n 0 17.2n {ileak})
i2 0 wl2 pwl(0 0 17n 0 17.2n {ileak})
i3 0 wl3 pwl(0 0 17n 0 17.2n {ileak})
i4 0 wl4 pwl(0 0 17n 0 17.2n {ileak})
i5 0 wl5 pwl(0 0 17n 0 17.2n {ileak})
i6 0 wl6 pwl(0 0 17n 0 17.2n {ileak})
i7 0 wl7 pwl(0 0 17n 0 17.2n {ileak})
i8 0 wl8 pwl(0 0 17n 0 17.2n {ileak})
i9 0 wl9 pwl(0 0 17n 0 17.2n {ileak})
i10 0 wl10 pwl(0 0 17n 0 17.2n {ileak})
i11 0 wl11 pwl(0 0 17n 0 17.2n {ileak})
i12 0 wl12 pwl(0 0 17n 0 17.2n {ileak})
i13 0 wl13 pwl(0 0 17n 0 17.2n {ileak})
i14 0 wl14 pwl(0 0 17n 0 17.2n {ileak})
i15 0 wl15 pwl(0 0 17n 0 17.2n {ileak})
i16 0 wl16 pwl(0 0 17n 0 17.2n {ileak})

.control
set num_threads=1
save v(en) v(wl0) v(wl16) v(vm) i(vdd) v(vdd)

let vwls = vector(8)
let t95s = vector(8)
let overs = vector(8)
let drifts = vector(8)
let code = 0
while code < 8
  let bit0 = code % 2
  let bit1 = floor(code/2) % 2
  let bit2 = floor(code/4) % 2
  alterparam tb0 = $&bit0
  alterparam tb1 = $&bit1
  alterparam tb2 = $&bit2
  alterparam ileak = 0
  reset
  tran 10p 12n
  meas tran vwl avg v(wl16) from=9n to=10.5n
  meas tran vmax max v(wl16) from=1n to=10.5n
  meas tran idiv avg i(vdd) from=9n to=10.5n
  let level = 0.95*vwl
  let half = 0.5*v(vdd)[0]
  meas tran ten when v(en)=$&half rise=1
  meas tran tup when v(wl16)=$&level rise=1
  let t95_ns = (tup - ten)*1e9
  let overshoot = vmax - vwl
  let idiv_ua = -idiv*1e6
  echo "vwl_code$&code = $&vwl"
  echo "t95_ns_code$&code = $&t95_ns"
  echo "overshoot_code$&code = $&overshoot"
  echo "idiv_ua_code$&code = $&idiv_ua"
  let vwls[code] = vwl
  let t95s[code] = t95_ns
  let overs[code] = overshoot
  let code = code + 1
end
let centre = 0.5*(vwls[3] + vwls[4])
let vwl_low = vwls[0]
let vwl_high = vwls[7]
let step = (vwl_high - vwl_low)/7
let step_min = 1
let step_max = 0
let code = 1
while code < 8
  let one = vwls[code] - vwls[code - 1]
  if one lt step_min
    let step_min = one
  end
  if one gt step_max
    let step_max = one
  end
  let code = code + 1
end
let step_min_mv = 1000*step_min
let step_max_mv = 1000*step_max
let worst_ns = vecmax(t95s)
let over_mv = 1000*vecmax(overs)
echo "vwl_centre = $&centre"
echo "vwl_step = $&step"
echo "vwl_low = $&vwl_low"
echo "vwl_high = $&vwl_high"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "t95_worst_ns = $&worst_ns"
echo "overshoot_worst_mv = $&over_mv"

* Deselected line with 16 x 10 uA.
alterparam ileak = 10u
reset
tran 10p 20n
meas tran vdrop max v(wl16) from=18n to=20n
meas tran vstandby avg v(wl16) from=0.2n to=0.9n
let drop_mv = (vdrop - vstandby)*1000
echo "pulldown_drop_mv = $&drop_mv"
meas tran idle avg i(vdd) from=18n to=20n
let idle_na = -idle*1e9
echo "deselected_current_na = $&idle_na"

* DRIFT FROM THE 25 C TRIM
* Last, because it leaves the circuit at 25 C.
let code = 0
if drift eq 0
  let code = 8
end
while code < 8
  let bit0 = code % 2
  let bit1 = floor(code/2) % 2
  let bit2 = floor(code/4) % 2
  alterparam tb0 = $&bit0
  alterparam tb1 = $&bit1
  alterparam tb2 = $&bit2
  alterparam ileak = 0
  reset
  option temp=25
  tran 10p 12n
  meas tran vwl25 avg v(wl16) from=9n to=10.5n
  let drifts[code] = abs(vwls[code] - vwl25)
  let code = code + 1
end
if drift gt 0
  let drift_mv = 1000*vecmax(drifts)
  echo "drift_worst_mv = $&drift_mv"
end
.endc
.end
