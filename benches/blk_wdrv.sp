blk_wdrv: write driver with V_BL generator, line level, settling and overshoot
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/wdrv.spice
.include build/xschem/vblgen.spice
.include build/xschem/cell4t.spice
.include build/xschem/refcell.spice
.param vdd=1.8
.temp 25
.param tb0=1 tb1=1 tb2=0 zero=1

* SUPPLIES
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0

* INPUTS
* write_en rises at 1 ns with a 100 ps edge through 500 ohm.
vwen wen0 0 pwl(0 0 1n 0 1.1n {vdd})
rwen wen0 wen 500
vdin din 0 {vdd}
vt0 t0 0 {vdd*tb0}
vt1 t1 0 {vdd*tb1}
vt2 t2 0 {vdd*tb2}

* V_BL GENERATOR AND THE DRIVER UNDER TEST
xgen t0 t1 t2 wen vbias vdd vss vblgen
xdut din wen vbias bl blb vdd vdda vss wdrv

* BIT LINES OF THE DRIVER UNDER TEST
* 16 cells and the reference cell, word lines grounded, plus 16 fF of wire on each line.
xc1 bl blb wlrw wlw vdda vss cell4t
xc2 bl blb wlrw wlw vdda vss cell4t
xc3 bl blb wlrw wlw vdda vss cell4t
xc4 bl blb wlrw wlw vdda vss cell4t
xc5 bl blb wlrw wlw vdda vss cell4t
xc6 bl blb wlrw wlw vdda vss cell4t
xc7 bl blb wlrw wlw vdda vss cell4t
xc8 bl blb wlrw wlw vdda vss cell4t
xc9 bl blb wlrw wlw vdda vss cell4t
xc10 bl blb wlrw wlw vdda vss cell4t
xc11 bl blb wlrw wlw vdda vss cell4t
xc12 bl blb wlrw wlw vdda vss cell4t
xc13 bl blb wlrw wlw vdda vss cell4t
xc14 bl blb wlrw wlw vdda vss cell4t
xc15 bl blb wlrw wlw vdda vss cell4t
xc16 bl blb wlrw wlw vdda vss cell4t
xref bl blb vss vss vdda vss refcell
cwbl bl 0 16f
cwblb blb 0 16f
.ic v(xc1.dn)=0 v(xc1.dnb)={vdd}
.ic v(bl)={vdd} v(blb)={vdd}
.ic v(bl2)={vdd} v(blb2)={vdd}
.ic v(bl3)={vdd} v(blb3)={vdd}
.ic v(bl4)={vdd} v(blb4)={vdd}
.ic v(bl5)={vdd} v(blb5)={vdd}
.ic v(bl6)={vdd} v(blb6)={vdd}
.ic v(bl7)={vdd} v(blb7)={vdd}
.ic v(bl8)={vdd} v(blb8)={vdd}
.ic v(bl9)={vdd} v(blb9)={vdd}
.ic v(bl10)={vdd} v(blb10)={vdd}
.ic v(bl11)={vdd} v(blb11)={vdd}
.ic v(bl12)={vdd} v(blb12)={vdd}
.ic v(bl13)={vdd} v(blb13)={vdd}
.ic v(bl14)={vdd} v(blb14)={vdd}
.ic v(bl15)={vdd} v(blb15)={vdd}
.ic v(bl16)={vdd} v(blb16)={vdd}
.ic v(xc2.dn)={vdd*(1-zero)} v(xc2.dnb)={vdd*zero}
.ic v(xc3.dn)={vdd*(1-zero)} v(xc3.dnb)={vdd*zero}
.ic v(xc4.dn)={vdd*(1-zero)} v(xc4.dnb)={vdd*zero}
.ic v(xc5.dn)={vdd*(1-zero)} v(xc5.dnb)={vdd*zero}
.ic v(xc6.dn)={vdd*(1-zero)} v(xc6.dnb)={vdd*zero}
.ic v(xc7.dn)={vdd*(1-zero)} v(xc7.dnb)={vdd*zero}
.ic v(xc8.dn)={vdd*(1-zero)} v(xc8.dnb)={vdd*zero}
.ic v(xc9.dn)={vdd*(1-zero)} v(xc9.dnb)={vdd*zero}
.ic v(xc10.dn)={vdd*(1-zero)} v(xc10.dnb)={vdd*zero}
.ic v(xc11.dn)={vdd*(1-zero)} v(xc11.dnb)={vdd*zero}
.ic v(xc12.dn)={vdd*(1-zero)} v(xc12.dnb)={vdd*zero}
.ic v(xc13.dn)={vdd*(1-zero)} v(xc13.dnb)={vdd*zero}
.ic v(xc14.dn)={vdd*(1-zero)} v(xc14.dnb)={vdd*zero}
.ic v(xc15.dn)={vdd*(1-zero)} v(xc15.dnb)={vdd*zero}
.ic v(xc16.dn)={vdd*(1-zero)} v(xc16.dnb)={vdd*zero}

* LINE BIAS WHILE WRITE_EN IS LOW
* Stands in for the slice's bit-line bias, which is off while write_en is high.
xpbl bl wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb blb wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vwl wlrw 0 0
vww wlw 0 0

* THE OTHER 15 DRIVERS ON THE SAME BIAS LINES
xw2 din wen vbias bl2 blb2 vdd vdda vss wdrv
cb2 bl2 0 60f
ccb2 blb2 0 60f
xpb2 bl2 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbb2 blb2 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw3 din wen vbias bl3 blb3 vdd vdda vss wdrv
cb3 bl3 0 60f
ccb3 blb3 0 60f
xpb3 bl3 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbb3 blb3 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw4 din wen vbias bl4 blb4 vdd vdda vss wdrv
cb4 bl4 0 60f
ccb4 blb4 0 60f
xpb4 bl4 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbb4 blb4 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw5 din wen vbias bl5 blb5 vdd vdda vss wdrv
cb5 bl5 0 60f
ccb5 blb5 0 60f
xpb5 bl5 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbb5 blb5 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw6 din wen vbias bl6 blb6 vdd vdda vss wdrv
cb6 bl6 0 60f
ccb6 blb6 0 60f
xpb6 bl6 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbb6 blb6 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw7 din wen vbias bl7 blb7 vdd vdda vss wdrv
cb7 bl7 0 60f
ccb7 blb7 0 60f
xpb7 bl7 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbb7 blb7 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw8 din wen vbias bl8 blb8 vdd vdda vss wdrv
cb8 bl8 0 60f
ccb8 blb8 0 60f
xpb8 bl8 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbb8 blb8 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw9 din wen vbias bl9 blb9 vdd vdda vss wdrv
cb9 bl9 0 60f
ccb9 blb9 0 60f
xpb9 bl9 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbb9 blb9 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw10 din wen vbias bl10 blb10 vdd vdda vss wdrv
cb10 bl10 0 60f
ccb10 blb10 0 60f
xpb10 bl10 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbb10 blb10 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw11 din wen vbias bl11 blb11 vdd vdda vss wdrv
cb11 bl11 0 60f
ccb11 blb11 0 60f
xpb11 bl11 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbb11 blb11 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw12 din wen vbias bl12 blb12 vdd vdda vss wdrv
cb12 bl12 0 60f
ccb12 blb12 0 60f
xpb12 bl12 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbb12 blb12 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw13 din wen vbias bl13 blb13 vdd vdda vss wdrv
cb13 bl13 0 60f
ccb13 blb13 0 60f
xpb13 bl13 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbb13 blb13 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw14 din wen vbias bl14 blb14 vdd vdda vss wdrv
cb14 bl14 0 60f
ccb14 blb14 0 60f
xpb14 bl14 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbb14 blb14 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw15 din wen vbias bl15 blb15 vdd vdda vss wdrv
cb15 bl15 0 60f
ccb15 blb15 0 60f
xpb15 bl15 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbb15 blb15 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw16 din wen vbias bl16 blb16 vdd vdda vss wdrv
cb16 bl16 0 60f
ccb16 blb16 0 60f
xpb16 bl16 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbb16 blb16 wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(wen) v(bl) v(blb) v(vdda) i(vdd) v(vbias)
let drops = vector(8)
let code = 0
while code < 9
  if code < 8
    let bit0 = code % 2
    let bit1 = floor(code/2) % 2
    let bit2 = floor(code/4) % 2
    alterparam zero = 1
  else
    let bit0 = 1
    let bit1 = 1
    let bit2 = 0
    alterparam zero = 0
  end
  alterparam tb0 = $&bit0
  alterparam tb1 = $&bit1
  alterparam tb2 = $&bit2
  reset
  tran 10p 10n uic
  let half = 0.5*v(vdda)[0]
  meas tran vfinal avg v(bl) from=8n to=9.5n
  meas tran vmin min v(bl) from=1n to=9.5n
  meas tran vother min v(blb) from=1n to=9.5n
  meas tran vsupply avg v(vdda) from=8n to=9.5n
  let level = vfinal + 0.02
  meas tran ten when v(wen)=$&half rise=1
  meas tran tline when v(bl)=$&level fall=1
  let settle_ns = (tline - ten)*1e9
  let drop = vsupply - vfinal
  let undershoot_mv = (vfinal - vmin)*1000
  let other_mv = (vsupply - vother)*1000
  if code < 8
    let drops[code] = drop
    echo "vbl_drop_code$&code = $&drop"
    echo "settle_ns_heavy_code$&code = $&settle_ns"
    echo "undershoot_mv_heavy_code$&code = $&undershoot_mv"
    if code = 3
      echo "other_line_drop_mv_heavy = $&other_mv"
    end
  else
    echo "vbl_drop_light_code3 = $&drop"
    echo "settle_ns_light_code3 = $&settle_ns"
    echo "undershoot_mv_light_code3 = $&undershoot_mv"
  end
  let code = code + 1
end
let step = (drops[7] - drops[0])/7
echo "vbl_step = $&step"

* Idle current with write_en low.
alterparam zero = 1
reset
alterparam tb2 = 0
reset
tran 10p 1n
meas tran iidle avg i(vdd) from=0.5n to=0.95n
let idle_ua = -iidle*1e6
echo "idle_current_ua = $&idle_ua"
.endc
.end
