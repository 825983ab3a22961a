rowdec_check: address 5 raises WL_RW5 to V_WL, the other lines stay low
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/wldrv.spice
.include build/xschem/wlladder.spice
.include build/xschem/wlbias.spice
.include build/xschem/rdinv.spice
.include build/xschem/rdand2.spice
.include build/xschem/rdand2x.spice
.include spice/rowdec.sp
.param vdd=1.8
.temp 25

vdd vdd 0 {vdd}
vss vss 0 0
va0 addr0 0 {vdd}
va1 addr1 0 0
va2 addr2 0 {vdd}
va3 addr3 0 0
vrw rw0 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)
rrw rw0 rw 500
vw w 0 0
vref ref_en 0 0
vrdy ready 0 {vdd}
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 0
xdec addr0 addr1 addr2 addr3 rw w ref_en ready t0 t1 t2
+ wlrw0 wlrw1 wlrw2 wlrw3 wlrw4 wlrw5 wlrw6 wlrw7 wlrw8 wlrw9 wlrw10 wlrw11 wlrw12 wlrw13 wlrw14 wlrw15
+ wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ ref pb vdd vss rowdec
xbias pb vdd vss wlbias
* 33 fF line load measured with 16 cells on the line.
cl5 wlrw5 0 33f
cl4 wlrw4 0 33f

.control
set num_threads=1
save v(vdd) v(rw) v(wlrw5) v(wlrw4) v(wlw5) v(ref) i(vdd)
tran 10p 12n
let half = 0.5*v(vdd)[0]
meas tran vwl5 avg v(wlrw5) from=9n to=10.5n
meas tran vwl4 max v(wlrw4) from=1n to=12n
meas tran vwlw5 max v(wlw5) from=1n to=12n
meas tran vref max v(ref) from=1n to=12n
let level = 0.95*vwl5
meas tran ten when v(rw)=$&half rise=1
meas tran tup when v(wlrw5)=$&level rise=1
let t95_ns = (tup - ten)*1e9
echo "rowdec_vwl_selected = $&vwl5"
echo "rowdec_t95_ns = $&t95_ns"
echo "rowdec_max_other_rw = $&vwl4"
echo "rowdec_max_wlw = $&vwlw5"
echo "rowdec_max_ref = $&vref"
.endc
.end
