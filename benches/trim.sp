citram4 trim search: one slice and its full row at every V_WL code, 25 C
* Column 0 of one row with its row drivers, write driver, VDD detector and read bias,
* and the other 15 columns of the row on its word lines, REF and REFSET. Each code
* re-presets the reference row, writes both values over both values, reads a 0 twice
* and checks the half-selected rows 1 (holding 0) and 2 (holding 1). The search steps
* the code up from 0 and stops at the first failing code above a pass. Each row driver has
* its phase's trimmed ladder, and the WL_RW and WL_W ladders also carry the 15 deselected
* rows of their phase.
* The run folder holds trim_program.sp, written by scripts/citram4_bench.py: the control
* waves of the program, its stop time, the read strobes with the bit each must give,
* the codes to try and the starting data.

* MODELS, CELLS AND THE PROGRAM
* Device bypass stays off: with it, a write in the march at tt flipped five
* half-selected cells of its column inside one time step (doc/failures.md).
.option klu bypass=0
.include $SIGNOFF_HEADER
.temp 25
.include $SIGNOFF_NETLIST
.include ../spice/slice.sp
.include ../spice/readbias.sp
.include ../spice/rowload.sp
.include wlidle.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param tw0=0 tw1=0 tw2=0 tb0=1 tb1=1 tb2=0
.include $SIGNOFF_DIR/trim_program.sp

* SUPPLIES
vvdd vdd_src 0 {vdd}
rvdd vdd_src VDD 0.5
vvdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
vvss VSS 0 0

* CONTROLS THROUGH KIT BUFFERS
xbwl_rw_en wl_rw_en_src VSS VSS VDD VDD wl_rw_en sky130_fd_sc_hd__buf_2
xbwl_w_en wl_w_en_src VSS VSS VDD VDD wl_w_en sky130_fd_sc_hd__buf_2
xbref_en ref_en_src VSS VSS VDD VDD ref_en sky130_fd_sc_hd__buf_2
xbsense_en sense_en_src VSS VSS VDD VDD sense_en sky130_fd_sc_hd__buf_2
xbsae sae_src VSS VSS VDD VDD sae sky130_fd_sc_hd__buf_2
xbwrite_en write_en_src VSS VSS VDD VDD write_en sky130_fd_sc_hd__buf_2
xbref_preset ref_preset_src VSS VSS VDD VDD ref_preset sky130_fd_sc_hd__buf_2
xbdin din_src VSS VSS VDD VDD din sky130_fd_sc_hd__buf_2

* STATIC TRIM PINS
* The row drivers take the V_WL bits inverted, as the row decoder's shared decoder gives them.
vtw0 tw0 VSS {tw0*vdd}
vtw1 tw1 VSS {tw1*vdd}
vtw2 tw2 VSS {tw2*vdd}
vtwb0 twb0 VSS {(1-tw0)*vdd}
vtwb1 twb1 VSS {(1-tw1)*vdd}
vtwb2 twb2 VSS {(1-tw2)*vdd}
vtb0 tb0 VSS {tb0*vdd}
vtb1 tb1 VSS {tb1*vdd}
vtb2 tb2 VSS {tb2*vdd}

* ROW 0 OF COLUMN 0; THE OTHER ROWS ARE HELD LOW
xwlrw VDD VDD wl_rw_en vmrw vprw wlrw VDD VSS wldrv
xwlw VDD VDD wl_w_en vmw vpw wlw VDD VSS wldrv
xwlref VDD VDD ref_en vmref vpref ref VDD VSS wldrv
xlrw vmrw vprw pb twb0 twb1 twb2 VDD VSS wlladder
xlw vmw vpw pb twb0 twb1 twb2 VDD VSS wlladder
xlref vmref vpref pb twb0 twb1 twb2 VDD VSS wlladder
xwlbias pb VDD VSS wlbias
xvddet VDD VSS ref_preset refset ready vddet
xreadbias sense_en sae write_en tw0 tw1 tw2 loff bst pre preb saed sbp sbn pb VDD VDDA VSS readbias
xvblgen tb0 tb1 tb2 write_en vbl_bias VDD VSS vblgen
xwdrv din write_en vbl_bias bl blb VDD VDDA VSS wdrv
xslice bl blb wlrw VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ wlw VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ ref refset sense_en loff bst pre preb saed sbp sbn dout VDD VDDA VSS slice
xload wlrw wlw ref refset VDDA VSS rowload
cdout dout VSS 20f
xbdout dout VSS VSS VDD VDD dout_next sky130_fd_sc_hd__buf_2

* DESELECTED ROWS ON THE SHARED LADDERS AND RAILS (benches/wlidle.sp)
xidle_vmrw vmrw vprw VDD VSS wlidle15
xidle_vmw vmw vpw VDD VSS wlidle15

.control
set num_threads=1
save dout VDD xslice.xcell1.dn xslice.xcell1.dnb xslice.xcell2.dn xslice.xcell2.dnb
set trim_passed = 0
foreach code $codes
  let b0 = $code - 2 * floor($code / 2)
  let b1 = floor($code / 2) - 2 * floor($code / 4)
  let b2 = floor($code / 4)
  alterparam tw0 = $&b0
  alterparam tw1 = $&b1
  alterparam tw2 = $&b2
  reset
  tran 100p $&tstop
  let half = v(VDD)[0] / 2
  let bad = 0
  let read = 0
  while read < length(strobe_ns)
    let at = strobe_ns[read] * 1e-9
    meas tran level find v(dout) at=$&at
    if strobe_bit[read] eq 1
      if level lt half
        let bad = bad + 1
      end
    end
    if strobe_bit[read] eq 0
      if level gt half
        let bad = bad + 1
      end
    end
    let read = read + 1
  end
  * row 1 holds 0 and row 2 holds 1 through every access
  let last = length(v(xslice.xcell1.dn)) - 1
  if v(xslice.xcell1.dn)[last] gt v(xslice.xcell1.dnb)[last]
    let bad = bad + 1
  end
  if v(xslice.xcell2.dn)[last] lt v(xslice.xcell2.dnb)[last]
    let bad = bad + 1
  end
  echo "trim_failures_code$code = $&bad"
  * a set variable outlives reset, so it carries the pass to the next code
  if bad gt 0
    if $trim_passed eq 1
      break
    end
  else
    set trim_passed = 1
  end
end
.endc
.end
