lone0: one 0 in a column of 1s and the reverse, write into another row at ff 85 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include build/xschem/wldrv.spice
.include build/xschem/wlladder.spice
.include build/xschem/wlbias.spice
.include build/xschem/wdrv.spice
.include build/xschem/vblgen.spice
.include build/xschem/cell4t.spice
.include build/xschem/refcell.spice
.param vdd=1.98
.temp 85
* pattern 0: cell 0 stores 0 among 1s and a 1 is written into row 5; pattern 1 is the reverse.
.param pattern=0 tb0=0 tb1=0 tb2=1

* SUPPLIES
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0

* SEQUENCE OF A WRITE
* write_en 0-30 ns, wl_rw_en 5-15 ns, wl_w_en 20-30 ns, edges of 100 ps through 500 ohm.
vwen wen0 0 pwl(1n 0 1.1n {vdd} 31n {vdd} 31.1n 0)
vrw rw0 0 pwl(6n 0 6.1n {vdd} 16n {vdd} 16.1n 0)
vw w0 0 pwl(21n 0 21.1n {vdd} 31n {vdd} 31.1n 0)
rwen wen0 wen 500
rrw rw0 rw 500
rw w0 w 500
vdin din 0 {vdd*(1-pattern)}
vt0 t0 0 {vdd*tb0}
vt1 t1 0 {vdd*tb1}
vt2 t2 0 {vdd*tb2}
* V_WL code 3, inverted as the row decoder gives it to the row drivers
vwt0 wt0 0 0
vwt1 wt1 0 0
vwt2 wt2 0 {vdd}

* BLOCKS
xgen t0 t1 t2 wen vbias vdd vss vblgen
xdrv din wen vbias bl blb vdd vdda vss wdrv
xbias pb vdd vss wlbias
xrwd vdd vdd rw vmrw vprw wlrw5 vdd vss wldrv
xwd vdd vdd w vmw vpw wlw5 vdd vss wldrv
xlrw vmrw vprw pb wt0 wt1 wt2 vdd vss wlladder
xlw vmw vpw pb wt0 wt1 wt2 vdd vss wlladder

* COLUMN
xc0 bl blb vss vss vdda vss cell4t
xc1 bl blb vss vss vdda vss cell4t
xc2 bl blb vss vss vdda vss cell4t
xc3 bl blb vss vss vdda vss cell4t
xc4 bl blb vss vss vdda vss cell4t
xc5 bl blb wlrw5 wlw5 vdda vss cell4t
xc6 bl blb vss vss vdda vss cell4t
xc7 bl blb vss vss vdda vss cell4t
xc8 bl blb vss vss vdda vss cell4t
xc9 bl blb vss vss vdda vss cell4t
xc10 bl blb vss vss vdda vss cell4t
xc11 bl blb vss vss vdda vss cell4t
xc12 bl blb vss vss vdda vss cell4t
xc13 bl blb vss vss vdda vss cell4t
xc14 bl blb vss vss vdda vss cell4t
xc15 bl blb vss vss vdda vss cell4t
xref bl blb vss vss vdda vss refcell
.ic v(bl)={vdd} v(blb)={vdd}
cwbl bl 0 16f
cwblb blb 0 16f
.ic v(xc0.dn)={vdd*pattern} v(xc0.dnb)={vdd*(1-pattern)}
.ic v(xc1.dn)={vdd*(1-pattern)} v(xc1.dnb)={vdd*pattern}
.ic v(xc2.dn)={vdd*(1-pattern)} v(xc2.dnb)={vdd*pattern}
.ic v(xc3.dn)={vdd*(1-pattern)} v(xc3.dnb)={vdd*pattern}
.ic v(xc4.dn)={vdd*(1-pattern)} v(xc4.dnb)={vdd*pattern}
.ic v(xc5.dn)={vdd*(1-pattern)} v(xc5.dnb)={vdd*pattern}
.ic v(xc6.dn)={vdd*(1-pattern)} v(xc6.dnb)={vdd*pattern}
.ic v(xc7.dn)={vdd*(1-pattern)} v(xc7.dnb)={vdd*pattern}
.ic v(xc8.dn)={vdd*(1-pattern)} v(xc8.dnb)={vdd*pattern}
.ic v(xc9.dn)={vdd*(1-pattern)} v(xc9.dnb)={vdd*pattern}
.ic v(xc10.dn)={vdd*(1-pattern)} v(xc10.dnb)={vdd*pattern}
.ic v(xc11.dn)={vdd*(1-pattern)} v(xc11.dnb)={vdd*pattern}
.ic v(xc12.dn)={vdd*(1-pattern)} v(xc12.dnb)={vdd*pattern}
.ic v(xc13.dn)={vdd*(1-pattern)} v(xc13.dnb)={vdd*pattern}
.ic v(xc14.dn)={vdd*(1-pattern)} v(xc14.dnb)={vdd*pattern}
.ic v(xc15.dn)={vdd*(1-pattern)} v(xc15.dnb)={vdd*pattern}

* LINE BIAS WHILE WRITE_EN IS LOW
xpbl bl wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb blb wen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(xc0.dn) v(xc0.dnb) v(xc5.dn) v(xc5.dnb) v(bl) v(blb)
foreach supply 162 198
  foreach code 4 7
    foreach pattern 0 1
      let volts = $supply/100
      alterparam vdd = $&volts
      alterparam pattern = $pattern
      if $code = 4
        alterparam tb0 = 0
        alterparam tb1 = 0
        alterparam tb2 = 1
      else
        alterparam tb0 = 1
        alterparam tb1 = 1
        alterparam tb2 = 1
      end
      reset
      tran 20p 34n
      meas tran dn0 find v(xc0.dn) at=33n
      meas tran dnb0 find v(xc0.dnb) at=33n
      meas tran dn5 find v(xc5.dn) at=33n
      meas tran dnb5 find v(xc5.dnb) at=33n
      meas tran blmin min v(bl) from=1n to=31n
      meas tran blbmin min v(blb) from=1n to=31n
      let sign = 1 - 2*$pattern
      let lone_margin = (dnb0 - dn0)*sign
      let write_margin = (dn5 - dnb5)*sign
      let lowest = blmin*(1 - $pattern) + blbmin*$pattern
      if lone_margin > 0.5*volts
        let kept = 1
      else
        let kept = 0
      end
      echo "lone{$pattern}_vdd{$supply}_code{$code}_kept = $&kept"
      echo "lone{$pattern}_vdd{$supply}_code{$code}_lone_margin = $&lone_margin"
      echo "lone{$pattern}_vdd{$supply}_code{$code}_write_margin = $&write_margin"
      echo "lone{$pattern}_vdd{$supply}_code{$code}_line_min = $&lowest"
    end
  end
end
.endc
.end
