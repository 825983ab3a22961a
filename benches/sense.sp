citram4 sense: CSA differential of a 0 and a 1, each over its harder column background
* Two copies of one row, each with column 0's slice, its row drivers, VDD detector and read
* bias, and the other 15 columns of the row on its word lines, REF and REFSET. Copy 0 reads
* a 0 with every other cell of the column and row storing 0, copy 1 reads a 1 over 1s.
* Each row driver has its phase's trimmed ladder, and the WL_RW and WL_W ladders also carry
* the 15 deselected rows of their phase.
* The run folder holds sense_program.sp, written by scripts/citram4_bench.py: the V_WL
* code and the starting data.

* MODELS, CELLS AND THE PROGRAM
* Device bypass stays off: with it, a write in the march at tt flipped five
* half-selected cells of its column inside one time step (doc/failures.md).
.option klu bypass=0
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../spice/slice.sp
.include ../spice/readbias.sp
.include ../spice/rowload.sp
.include wlidle.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param tb0=1 tb1=1 tb2=0
.include $SIGNOFF_DIR/sense_program.sp

* SUPPLIES
vvdd vdd_src 0 {vdd}
rvdd vdd_src VDD 0.5
vvdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 0.5
vvss VSS 0 0

* ONE READ AT 15 NS, REFERENCE PRESET AT 5 NS
vwl_rw_en wl_rw_en_src 0 pwl(0 0 15.300n 0 15.400n {vdd} 25.300n {vdd} 25.400n 0)
vref_en ref_en_src 0 pwl(0 0 15.300n 0 15.400n {vdd} 20.300n {vdd} 20.400n 0)
vsense_en sense_en_src 0 pwl(0 0 15.300n 0 15.400n {vdd} 30.300n {vdd} 30.400n 0)
vsae sae_src 0 pwl(0 0 25.300n 0 25.400n {vdd} 30.300n {vdd} 30.400n 0)
vref_preset ref_preset_src 0 pwl(0 0 5.000n 0 5.100n {vdd} 10.000n {vdd} 10.100n 0)
xbwl_rw_en wl_rw_en_src VSS VSS VDD VDD wl_rw_en sky130_fd_sc_hd__buf_2
xbwl_w_en VSS VSS VSS VDD VDD wl_w_en sky130_fd_sc_hd__buf_2
xbref_en ref_en_src VSS VSS VDD VDD ref_en sky130_fd_sc_hd__buf_2
xbsense_en sense_en_src VSS VSS VDD VDD sense_en sky130_fd_sc_hd__buf_2
xbsae sae_src VSS VSS VDD VDD sae sky130_fd_sc_hd__buf_2
xbwrite_en VSS VSS VSS VDD VDD write_en sky130_fd_sc_hd__buf_2
xbref_preset ref_preset_src VSS VSS VDD VDD ref_preset sky130_fd_sc_hd__buf_2

* STATIC TRIM PINS
* The row drivers take the V_WL bits inverted, as the row decoder's shared decoder gives them.
vtw0 tw0 VSS {tw0*vdd}
vtw1 tw1 VSS {tw1*vdd}
vtw2 tw2 VSS {tw2*vdd}
vtwb0 twb0 VSS {(1-tw0)*vdd}
vtwb1 twb1 VSS {(1-tw1)*vdd}
vtwb2 twb2 VSS {(1-tw2)*vdd}

* ROW-DRIVER CURRENT BIAS, SHARED BY BOTH COPIES AS BY THE MACRO'S DRIVERS
xwlbias pb VDD VSS wlbias

* COPY 0, READS A 0
xwlrw0 VDD VDD wl_rw_en vmrw0 vprw0 wlrw0 VDD VSS wldrv
xwlw0 VDD VDD wl_w_en vmw0 vpw0 wlw0 VDD VSS wldrv
xwlref0 VDD VDD ref_en vmref0 vpref0 ref0 VDD VSS wldrv
xlrw0 vmrw0 vprw0 pb twb0 twb1 twb2 VDD VSS wlladder
xlw0 vmw0 vpw0 pb twb0 twb1 twb2 VDD VSS wlladder
xlref0 vmref0 vpref0 pb twb0 twb1 twb2 VDD VSS wlladder
xvddet0 VDD VSS ref_preset refset0 ready0 vddet
xreadbias0 sense_en sae write_en tw0 tw1 tw2 loff0 bst0 pre0 preb0 saed0 sbp0 sbn0 pb VDD VDDA VSS readbias
xslice0 bl0 blb0 wlrw0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ wlw0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ ref0 refset0 sense_en loff0 bst0 pre0 preb0 saed0 sbp0 sbn0 dout0 VDD VDDA VSS slice
xload0 wlrw0 wlw0 ref0 refset0 VDDA VSS rowload
cdout0 dout0 VSS 20f
xbdout0 dout0 VSS VSS VDD VDD dout_next0 sky130_fd_sc_hd__buf_2

* COPY 1, READS A 1
xwlrw1 VDD VDD wl_rw_en vmrw1 vprw1 wlrw1 VDD VSS wldrv
xwlw1 VDD VDD wl_w_en vmw1 vpw1 wlw1 VDD VSS wldrv
xwlref1 VDD VDD ref_en vmref1 vpref1 ref1 VDD VSS wldrv
xlrw1 vmrw1 vprw1 pb twb0 twb1 twb2 VDD VSS wlladder
xlw1 vmw1 vpw1 pb twb0 twb1 twb2 VDD VSS wlladder
xlref1 vmref1 vpref1 pb twb0 twb1 twb2 VDD VSS wlladder
xvddet1 VDD VSS ref_preset refset1 ready1 vddet
xreadbias1 sense_en sae write_en tw0 tw1 tw2 loff1 bst1 pre1 preb1 saed1 sbp1 sbn1 pb VDD VDDA VSS readbias
xslice1 bl1 blb1 wlrw1 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ wlw1 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ ref1 refset1 sense_en loff1 bst1 pre1 preb1 saed1 sbp1 sbn1 dout1 VDD VDDA VSS slice
xload1 wlrw1 wlw1 ref1 refset1 VDDA VSS rowload
cdout1 dout1 VSS 20f
xbdout1 dout1 VSS VSS VDD VDD dout_next1 sky130_fd_sc_hd__buf_2

* DESELECTED ROWS ON THE SHARED LADDERS AND RAILS (benches/wlidle.sp)
xidle_vmrw0 vmrw0 vprw0 VDD VSS wlidle15
xidle_vmw0 vmw0 vpw0 VDD VSS wlidle15
xidle_vmrw1 vmrw1 vprw1 VDD VSS wlidle15
xidle_vmw1 vmw1 vpw1 VDD VSS wlidle15

.control
set num_threads=1
save all @m.xslice0.xbias.xmpl.msky130_fd_pr__pfet_01v8[id] @m.xslice1.xbias.xmpl.msky130_fd_pr__pfet_01v8[id] @m.xslice0.xcell0.xmpb.msky130_fd_pr__pfet_01v8[id]
tran 0.05n 55.0n
let half = v(VDD)[0] / 2
meas tran tstrobe when v(saed0)=half rise=1
meas tran cso0 find v(xslice0.cso) at=tstrobe
meas tran csob0 find v(xslice0.csob) at=tstrobe
meas tran tstrobe1 when v(saed1)=half rise=1
meas tran cso1 find v(xslice1.cso) at=tstrobe1
meas tran csob1 find v(xslice1.csob) at=tstrobe1
let diff0 = 1000 * (cso0 - csob0)
let diff1 = 1000 * (csob1 - cso1)
echo "diff0_mv = $&diff0"
echo "diff1_mv = $&diff1"
meas tran sen when v(sense_en)=half rise=1
meas tran lowbl0 min v(bl0) from=sen to=tstrobe
meas tran lowblb1 min v(blb1) from=sen to=tstrobe1
let drop = 1000 * (v(VDDA)[0] - min(lowbl0, lowblb1))
echo "line_drop_mv = $&drop"
* both lines against each other and against VDDA at the strobe
meas tran bla0 find v(bl0) at=tstrobe
meas tran blba0 find v(blb0) at=tstrobe
meas tran bla1 find v(bl1) at=tstrobe1
meas tran blba1 find v(blb1) at=tstrobe1
let split = 1000 * max(abs(bla0 - blba0), abs(bla1 - blba1))
let level = 1000 * (v(VDDA)[0] - (bla0 + blba0 + bla1 + blba1) / 4)
echo "line_split_mv = $&split"
echo "line_level_mv = $&level"
* The BL feed of copy 0 carries the cell current over the standing current that copy 1's
* BL feed carries alone, so their charge difference over the integration, over the cell's
* own charge, is the share of the cell's charge that the feed passes on to the CSA.
meas tran tequ when v(preb0)=half rise=1
meas tran qfeed0 integ @m.xslice0.xbias.xmpl.msky130_fd_pr__pfet_01v8[id] from=tequ to=tstrobe
meas tran qfeed1 integ @m.xslice1.xbias.xmpl.msky130_fd_pr__pfet_01v8[id] from=tequ to=tstrobe
meas tran qcell integ @m.xslice0.xcell0.xmpb.msky130_fd_pr__pfet_01v8[id] from=tequ to=tstrobe
* a cell that flipped in the read carries no charge, and then there is no share to give
if abs(qcell) gt 1e-18
  let share = 100 * (qfeed0 - qfeed1) / qcell
  echo "charge_share_pct = $&share"
end
* REF against WL_RW at the far end of the row, 1.5 ns after the enable
meas tran tenable when v(ref_en)=half rise=1
meas tran reffar find v(xload0.ref15) at=tenable+1.5n
meas tran wlfar find v(xload0.wlrw15) at=tenable+1.5n
let reflag = 1000 * abs(reffar - wlfar)
echo "ref_lag_mv = $&reflag"
meas tran d0 find v(dout0) at=45.0n
meas tran d1 find v(dout1) at=45.0n
let wrong = 0
if d0 gt half
  let wrong = wrong + 1
end
if d1 lt half
  let wrong = wrong + 1
end
echo "read_errors = $&wrong"
.endc
.end
