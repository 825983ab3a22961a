citram4 access time: rows 15 and 14 read in turn through the co-simulated sequencer
* The program writes row 15 and row 14 with opposite words and reads them in turn
* (mode 1, 8 accesses), so every dout bit changes on every read. The read starts
* at the clock edge before the rise of SENSE_EN at the macro pin.

* MODELS, CELLS AND THE RUN'S PROGRAM
* The run folder holds program.sp (V_WL and V_BL codes, the sequencer's d_cosim
* library and its access count, the stop time), the library itself and clock.txt,
* all written by scripts/citram4_bench.py. ngspice runs in that folder.
* KLU factors the macro's matrix about three times faster than ngspice's default
* SPARSE 1.3. Device bypass stays off: reusing the last evaluation of a device
* whose terminals moved little let a write at tt flip five half-selected cells
* of its column inside one time step (doc/failures.md).
.option klu bypass=0
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../spice/slice.sp
.include ../spice/readbias.sp
.include ../spice/rowdec.sp
.include ../spice/citram4.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $SIGNOFF_DIR/program.sp
.csparam tstop={tstop}

* SUPPLIES
* The macro has its own supply sources, so its current excludes the bench's buffers.
vvdd VDD 0 {vdd}
vvddm vddm_src 0 {vdd}
rvddm vddm_src VDD_M 0.5
vvdda vdda_src 0 {vdd}
rvdda vdda_src VDDA_M 0.5
vvss VSS 0 0

* CLOCK, RESET AND THE SEQUENCER
* Clock and reset are digital vectors. An analog clock into an adc_bridge made
* ngspice reject and redo a time step at each of its 400 crossings a microsecond.
.model clock_src d_source input_file="clock.txt"
aclk [d_clk d_rst_n] clock_src
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ain [READY] [d_ready] to_logic
.model sequencer d_cosim simulation={program} delay=10p
aseq [d_clk d_rst_n d_ready]
+    [d_busy d_dout_valid d_wl_rw_en d_wl_w_en d_ref_en d_sense_en d_sae d_write_en d_ref_preset
+     d_addr3 d_addr2 d_addr1 d_addr0
+     d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8
+     d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0] sequencer
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n
aout [d_busy d_dout_valid d_wl_rw_en d_wl_w_en d_ref_en d_sense_en d_sae d_write_en d_ref_preset
+     d_addr3 d_addr2 d_addr1 d_addr0
+     d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8
+     d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0]
+    [s_busy s_dout_valid s_wl_rw_en s_wl_w_en s_ref_en s_sense_en s_sae s_write_en s_ref_preset
+     s_addr3 s_addr2 s_addr1 s_addr0
+     s_din15 s_din14 s_din13 s_din12 s_din11 s_din10 s_din9 s_din8
+     s_din7 s_din6 s_din5 s_din4 s_din3 s_din2 s_din1 s_din0] to_level

* MACRO INPUTS THROUGH KIT BUFFERS
xbbusy s_busy VSS VSS VDD VDD busy sky130_fd_sc_hd__buf_2
xbdout_valid s_dout_valid VSS VSS VDD VDD dout_valid sky130_fd_sc_hd__buf_2
xbwl_rw_en s_wl_rw_en VSS VSS VDD VDD pin_wl_rw_en sky130_fd_sc_hd__buf_2
xbwl_w_en s_wl_w_en VSS VSS VDD VDD pin_wl_w_en sky130_fd_sc_hd__buf_2
xbref_en s_ref_en VSS VSS VDD VDD pin_ref_en sky130_fd_sc_hd__buf_2
xbsense_en s_sense_en VSS VSS VDD VDD pin_sense_en sky130_fd_sc_hd__buf_2
xbsae s_sae VSS VSS VDD VDD pin_sae sky130_fd_sc_hd__buf_2
xbwrite_en s_write_en VSS VSS VDD VDD pin_write_en sky130_fd_sc_hd__buf_2
xbref_preset s_ref_preset VSS VSS VDD VDD pin_ref_preset sky130_fd_sc_hd__buf_2
xbaddr3 s_addr3 VSS VSS VDD VDD pin_addr3 sky130_fd_sc_hd__buf_2
xbaddr2 s_addr2 VSS VSS VDD VDD pin_addr2 sky130_fd_sc_hd__buf_2
xbaddr1 s_addr1 VSS VSS VDD VDD pin_addr1 sky130_fd_sc_hd__buf_2
xbaddr0 s_addr0 VSS VSS VDD VDD pin_addr0 sky130_fd_sc_hd__buf_2
xbdin15 s_din15 VSS VSS VDD VDD pin_din15 sky130_fd_sc_hd__buf_2
xbdin14 s_din14 VSS VSS VDD VDD pin_din14 sky130_fd_sc_hd__buf_2
xbdin13 s_din13 VSS VSS VDD VDD pin_din13 sky130_fd_sc_hd__buf_2
xbdin12 s_din12 VSS VSS VDD VDD pin_din12 sky130_fd_sc_hd__buf_2
xbdin11 s_din11 VSS VSS VDD VDD pin_din11 sky130_fd_sc_hd__buf_2
xbdin10 s_din10 VSS VSS VDD VDD pin_din10 sky130_fd_sc_hd__buf_2
xbdin9 s_din9 VSS VSS VDD VDD pin_din9 sky130_fd_sc_hd__buf_2
xbdin8 s_din8 VSS VSS VDD VDD pin_din8 sky130_fd_sc_hd__buf_2
xbdin7 s_din7 VSS VSS VDD VDD pin_din7 sky130_fd_sc_hd__buf_2
xbdin6 s_din6 VSS VSS VDD VDD pin_din6 sky130_fd_sc_hd__buf_2
xbdin5 s_din5 VSS VSS VDD VDD pin_din5 sky130_fd_sc_hd__buf_2
xbdin4 s_din4 VSS VSS VDD VDD pin_din4 sky130_fd_sc_hd__buf_2
xbdin3 s_din3 VSS VSS VDD VDD pin_din3 sky130_fd_sc_hd__buf_2
xbdin2 s_din2 VSS VSS VDD VDD pin_din2 sky130_fd_sc_hd__buf_2
xbdin1 s_din1 VSS VSS VDD VDD pin_din1 sky130_fd_sc_hd__buf_2
xbdin0 s_din0 VSS VSS VDD VDD pin_din0 sky130_fd_sc_hd__buf_2
vtw0 tw0_src VSS {tw0*vdd}
xbtw0 tw0_src VSS VSS VDD VDD pin_tw0 sky130_fd_sc_hd__buf_2
vtw1 tw1_src VSS {tw1*vdd}
xbtw1 tw1_src VSS VSS VDD VDD pin_tw1 sky130_fd_sc_hd__buf_2
vtw2 tw2_src VSS {tw2*vdd}
xbtw2 tw2_src VSS VSS VDD VDD pin_tw2 sky130_fd_sc_hd__buf_2
vtb0 tb0_src VSS {tb0*vdd}
xbtb0 tb0_src VSS VSS VDD VDD pin_tb0 sky130_fd_sc_hd__buf_2
vtb1 tb1_src VSS {tb1*vdd}
xbtb1 tb1_src VSS VSS VDD VDD pin_tb1 sky130_fd_sc_hd__buf_2
vtb2 tb2_src VSS {tb2*vdd}
xbtb2 tb2_src VSS VSS VDD VDD pin_tb2 sky130_fd_sc_hd__buf_2

* THE MACRO AND ITS LOADS
xmacro VDD_M VDDA_M VSS pin_addr0 pin_addr1 pin_addr2 pin_addr3
+ pin_din0 pin_din1 pin_din2 pin_din3 pin_din4 pin_din5 pin_din6 pin_din7
+ pin_din8 pin_din9 pin_din10 pin_din11 pin_din12 pin_din13 pin_din14 pin_din15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ pin_wl_rw_en pin_wl_w_en pin_ref_en pin_sense_en pin_sae pin_write_en pin_ref_preset
+ pin_tw0 pin_tw1 pin_tw2 pin_tb0 pin_tb1 pin_tb2 READY citram4
cdout0 DOUT0 VSS 20f
xbdout0 DOUT0 VSS VSS VDD VDD dout_next0 sky130_fd_sc_hd__buf_2
cdout1 DOUT1 VSS 20f
xbdout1 DOUT1 VSS VSS VDD VDD dout_next1 sky130_fd_sc_hd__buf_2
cdout2 DOUT2 VSS 20f
xbdout2 DOUT2 VSS VSS VDD VDD dout_next2 sky130_fd_sc_hd__buf_2
cdout3 DOUT3 VSS 20f
xbdout3 DOUT3 VSS VSS VDD VDD dout_next3 sky130_fd_sc_hd__buf_2
cdout4 DOUT4 VSS 20f
xbdout4 DOUT4 VSS VSS VDD VDD dout_next4 sky130_fd_sc_hd__buf_2
cdout5 DOUT5 VSS 20f
xbdout5 DOUT5 VSS VSS VDD VDD dout_next5 sky130_fd_sc_hd__buf_2
cdout6 DOUT6 VSS 20f
xbdout6 DOUT6 VSS VSS VDD VDD dout_next6 sky130_fd_sc_hd__buf_2
cdout7 DOUT7 VSS 20f
xbdout7 DOUT7 VSS VSS VDD VDD dout_next7 sky130_fd_sc_hd__buf_2
cdout8 DOUT8 VSS 20f
xbdout8 DOUT8 VSS VSS VDD VDD dout_next8 sky130_fd_sc_hd__buf_2
cdout9 DOUT9 VSS 20f
xbdout9 DOUT9 VSS VSS VDD VDD dout_next9 sky130_fd_sc_hd__buf_2
cdout10 DOUT10 VSS 20f
xbdout10 DOUT10 VSS VSS VDD VDD dout_next10 sky130_fd_sc_hd__buf_2
cdout11 DOUT11 VSS 20f
xbdout11 DOUT11 VSS VSS VDD VDD dout_next11 sky130_fd_sc_hd__buf_2
cdout12 DOUT12 VSS 20f
xbdout12 DOUT12 VSS VSS VDD VDD dout_next12 sky130_fd_sc_hd__buf_2
cdout13 DOUT13 VSS 20f
xbdout13 DOUT13 VSS VSS VDD VDD dout_next13 sky130_fd_sc_hd__buf_2
cdout14 DOUT14 VSS 20f
xbdout14 DOUT14 VSS VSS VDD VDD dout_next14 sky130_fd_sc_hd__buf_2
cdout15 DOUT15 VSS 20f
xbdout15 DOUT15 VSS VSS VDD VDD dout_next15 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
* XSPICE bridges make ngspice cut trtol to 1 for the whole circuit. The analog
* default of 7 is kept, because the digital side only changes on clock edges.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save pin_sense_en dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15
* Steps of at most 0.2 ns: with the 1 ns cap alone, a write at tt flipped cells
* that held their data, inside one 0.5 ns step (doc/failures.md).
tran 1n $&tstop 0 0.2n
wrdata access.data pin_sense_en dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ dout10 dout11 dout12 dout13 dout14 dout15
.endc
.end
