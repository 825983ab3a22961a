citram4 sequencer co-simulated in Icarus through d_cosim, driving kit buffers

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param period=5n
.param edge=100p

* SUPPLY
vdd vdd 0 {vdd}

* STIMULUS THROUGH KIT BUFFERS
* The read starts on the 11th rising clock edge and the write on the 19th.
vclk  clk_src   0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vrst  rst_n_src 0 pwl(0 0 12n 0 {12n+edge} {vdd})
vrdy  ready_src 0 pwl(0 0 30n 0 {30n+edge} {vdd})
vreq  req_src   0 pwl(0 0 20n 0 {20n+edge} {vdd} 96n {vdd} {96n+edge} 0)
vwe   we_src    0 pwl(0 0 70n 0 {70n+edge} {vdd} 96n {vdd} {96n+edge} 0)

xbclk clk_src   0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
xbrst rst_n_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xbrdy ready_src 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2
xbreq req_src   0 0 vdd vdd req   sky130_fd_sc_hd__buf_2
xbwe  we_src    0 0 vdd vdd we    sky130_fd_sc_hd__buf_2

* INTO THE SEQUENCER
* addr_in is 5 and din_in is a5c3, tied at the bridge.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ain [clk rst_n ready req we
+    0 vdd 0 vdd
+    vdd 0 vdd 0 0 vdd 0 vdd vdd vdd 0 0 0 0 vdd vdd]
+   [d_clk d_rst_n d_ready d_req d_we
+    d_addr_in3 d_addr_in2 d_addr_in1 d_addr_in0
+    d_din_in15 d_din_in14 d_din_in13 d_din_in12 d_din_in11 d_din_in10 d_din_in9 d_din_in8
+    d_din_in7 d_din_in6 d_din_in5 d_din_in4 d_din_in3 d_din_in2 d_din_in1 d_din_in0] to_logic

* SEQUENCER
* Both vectors are listed from their most significant bit. The path is
* taken from the run folder, which is the project root.
.model sequencer d_cosim simulation="ivlng" sim_args=["build/seq/citram4_seq_cosim.vvp"] delay=10p
aseq [d_clk d_rst_n d_ready d_req d_we
+     d_addr_in3 d_addr_in2 d_addr_in1 d_addr_in0
+     d_din_in15 d_din_in14 d_din_in13 d_din_in12 d_din_in11 d_din_in10 d_din_in9 d_din_in8
+     d_din_in7 d_din_in6 d_din_in5 d_din_in4 d_din_in3 d_din_in2 d_din_in1 d_din_in0]
+    [d_busy d_dout_valid d_wl_rw_en d_wl_w_en d_ref_en d_sense_en d_sae d_write_en d_ref_preset
+     d_addr3 d_addr2 d_addr1 d_addr0
+     d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8
+     d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0] sequencer

* OUT TO KIT BUFFERS
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={edge} t_fall={edge}
aout [d_busy d_dout_valid d_wl_rw_en d_wl_w_en d_ref_en d_sense_en d_sae d_write_en d_ref_preset
+     d_addr3 d_addr2 d_addr1 d_addr0
+     d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8
+     d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0]
+    [s_busy s_dout_valid s_wl_rw_en s_wl_w_en s_ref_en s_sense_en s_sae s_write_en s_ref_preset
+     s_addr3 s_addr2 s_addr1 s_addr0
+     s_din15 s_din14 s_din13 s_din12 s_din11 s_din10 s_din9 s_din8
+     s_din7 s_din6 s_din5 s_din4 s_din3 s_din2 s_din1 s_din0] to_level

.subckt pin_driver in out vdd
xbuf in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
cload out 0 20f
.ends

xo1  s_busy       busy       vdd pin_driver
xo2  s_dout_valid dout_valid vdd pin_driver
xo3  s_wl_rw_en   wl_rw_en   vdd pin_driver
xo4  s_wl_w_en    wl_w_en    vdd pin_driver
xo5  s_ref_en     ref_en     vdd pin_driver
xo6  s_sense_en   sense_en   vdd pin_driver
xo7  s_sae        sae        vdd pin_driver
xo8  s_write_en   write_en   vdd pin_driver
xo9  s_ref_preset ref_preset vdd pin_driver
xo10 s_addr3 addr3 vdd pin_driver
xo11 s_addr2 addr2 vdd pin_driver
xo12 s_addr1 addr1 vdd pin_driver
xo13 s_addr0 addr0 vdd pin_driver
xo14 s_din15 din15 vdd pin_driver
xo15 s_din14 din14 vdd pin_driver
xo16 s_din13 din13 vdd pin_driver
xo17 s_din12 din12 vdd pin_driver
xo18 s_din11 din11 vdd pin_driver
xo19 s_din10 din10 vdd pin_driver
xo20 s_din9  din9  vdd pin_driver
xo21 s_din8  din8  vdd pin_driver
xo22 s_din7  din7  vdd pin_driver
xo23 s_din6  din6  vdd pin_driver
xo24 s_din5  din5  vdd pin_driver
xo25 s_din4  din4  vdd pin_driver
xo26 s_din3  din3  vdd pin_driver
xo27 s_din2  din2  vdd pin_driver
xo28 s_din1  din1  vdd pin_driver
xo29 s_din0  din0  vdd pin_driver

.control
set num_threads=1
save clk ready busy wl_rw_en wl_w_en ref_en sense_en sae write_en ref_preset dout_valid addr2 din15
tran 10p 140n

* EDGE TIMES
* Each measure starts at -1 and keeps it if it fails.
let half = 0.9
let ready_rise = -1
let read_edge = -1
let write_edge = -1
let preset_rise = -1
let preset_fall = -1
let busy_fall = -1
let wl_rw_rise = -1
let wl_rw_fall = -1
let ref_fall = -1
let sae_rise = -1
let sense_fall = -1
let valid_rise = -1
let read_preset_rise = -1
let write_en_rise = -1
let write_wl_rw_rise = -1
let write_wl_rw_fall = -1
let wl_w_rise = -1
let wl_w_fall = -1
let write_en_fall = -1
let addr2_rise = -1
let din15_rise = -1
meas tran ready_rise       when v(ready)=0.9 rise=1
meas tran read_edge        when v(clk)=0.9 rise=11
meas tran write_edge       when v(clk)=0.9 rise=19
meas tran preset_rise      when v(ref_preset)=0.9 rise=1
meas tran preset_fall      when v(ref_preset)=0.9 fall=1
meas tran busy_fall        when v(busy)=0.9 fall=1
meas tran wl_rw_rise       when v(wl_rw_en)=0.9 rise=1
meas tran wl_rw_fall       when v(wl_rw_en)=0.9 fall=1
meas tran ref_fall         when v(ref_en)=0.9 fall=1
meas tran sae_rise         when v(sae)=0.9 rise=1
meas tran sense_fall       when v(sense_en)=0.9 fall=1
meas tran valid_rise       when v(dout_valid)=0.9 rise=1
meas tran read_preset_rise when v(ref_preset)=0.9 rise=2
meas tran write_en_rise    when v(write_en)=0.9 rise=1
meas tran write_wl_rw_rise when v(wl_rw_en)=0.9 rise=2
meas tran write_wl_rw_fall when v(wl_rw_en)=0.9 fall=2
meas tran wl_w_rise        when v(wl_w_en)=0.9 rise=1
meas tran wl_w_fall        when v(wl_w_en)=0.9 fall=1
meas tran write_en_fall    when v(write_en)=0.9 fall=1
meas tran addr2_rise       when v(addr2)=0.9 rise=1
meas tran din15_rise       when v(din15)=0.9 rise=1

* PHASE CHECK
* Every edge must lie within 1 ns after its clock edge in the phase table.
let measured = vector(21)
let measured[0] = ready_rise
let measured[1] = read_edge
let measured[2] = write_edge
let measured[3] = preset_rise
let measured[4] = preset_fall
let measured[5] = busy_fall
let measured[6] = wl_rw_rise
let measured[7] = wl_rw_fall
let measured[8] = ref_fall
let measured[9] = sae_rise
let measured[10] = sense_fall
let measured[11] = valid_rise
let measured[12] = read_preset_rise
let measured[13] = write_en_rise
let measured[14] = write_wl_rw_rise
let measured[15] = write_wl_rw_fall
let measured[16] = wl_w_rise
let measured[17] = wl_w_fall
let measured[18] = write_en_fall
let measured[19] = addr2_rise
let measured[20] = din15_rise
let missing = 0
let index = 0
while index < 21
  if measured[index] < 0
    let missing = missing + 1
  end
  let index = index + 1
end

let offsets = vector(13)
let offsets[0] = (wl_rw_rise - read_edge) * 1e9
let offsets[1] = (ref_fall - read_edge) * 1e9 - 5
let offsets[2] = (wl_rw_fall - read_edge) * 1e9 - 10
let offsets[3] = (sae_rise - read_edge) * 1e9 - 10
let offsets[4] = (sense_fall - read_edge) * 1e9 - 15
let offsets[5] = (valid_rise - read_edge) * 1e9 - 15
let offsets[6] = (read_preset_rise - read_edge) * 1e9 - 20
let offsets[7] = (write_en_rise - write_edge) * 1e9
let offsets[8] = (write_wl_rw_rise - write_edge) * 1e9 - 5
let offsets[9] = (write_wl_rw_fall - write_edge) * 1e9 - 15
let offsets[10] = (wl_w_rise - write_edge) * 1e9 - 20
let offsets[11] = (wl_w_fall - write_edge) * 1e9 - 30
let offsets[12] = (write_en_fall - write_edge) * 1e9 - 30
let phase_errors = 0
let index = 0
while index < 13
  if offsets[index] < 0
    let phase_errors = phase_errors + 1
  end
  if offsets[index] > 1
    let phase_errors = phase_errors + 1
  end
  let index = index + 1
end

* The first preset must follow ready by two synchroniser stages and the
* output register, and busy must fall as it ends.
let preset_after_ready = (preset_rise - ready_rise) * 1e9
if preset_after_ready < 10
  let phase_errors = phase_errors + 1
end
if preset_after_ready > 16
  let phase_errors = phase_errors + 1
end
if abs(busy_fall - preset_fall) > 0.2n
  let phase_errors = phase_errors + 1
end
let phase_errors = phase_errors + missing

* FIGURES
let first_ref_preset_ns = preset_rise * 1e9
let first_ref_preset_width_ns = (preset_fall - preset_rise) * 1e9
let busy_low_ns = busy_fall * 1e9
let read_wl_rw_en_rise_ns = (wl_rw_rise - read_edge) * 1e9
let read_ref_en_fall_ns = (ref_fall - read_edge) * 1e9
let read_wl_rw_en_fall_ns = (wl_rw_fall - read_edge) * 1e9
let read_sae_rise_ns = (sae_rise - read_edge) * 1e9
let read_sense_en_fall_ns = (sense_fall - read_edge) * 1e9
let read_ref_preset_rise_ns = (read_preset_rise - read_edge) * 1e9
let write_wl_rw_en_rise_ns = (write_wl_rw_rise - write_edge) * 1e9
let write_wl_rw_en_fall_ns = (write_wl_rw_fall - write_edge) * 1e9
let write_wl_w_en_rise_ns = (wl_w_rise - write_edge) * 1e9
let write_wl_w_en_fall_ns = (wl_w_fall - write_edge) * 1e9
* Times are printed only when every measure ran.
if missing = 0
  echo "first_ref_preset_ns = $&first_ref_preset_ns"
  echo "first_ref_preset_width_ns = $&first_ref_preset_width_ns"
  echo "busy_low_ns = $&busy_low_ns"
  echo "read_wl_rw_en_rise_ns = $&read_wl_rw_en_rise_ns"
  echo "read_ref_en_fall_ns = $&read_ref_en_fall_ns"
  echo "read_wl_rw_en_fall_ns = $&read_wl_rw_en_fall_ns"
  echo "read_sae_rise_ns = $&read_sae_rise_ns"
  echo "read_sense_en_fall_ns = $&read_sense_en_fall_ns"
  echo "read_ref_preset_rise_ns = $&read_ref_preset_rise_ns"
  echo "write_wl_rw_en_rise_ns = $&write_wl_rw_en_rise_ns"
  echo "write_wl_rw_en_fall_ns = $&write_wl_rw_en_fall_ns"
  echo "write_wl_w_en_rise_ns = $&write_wl_w_en_rise_ns"
  echo "write_wl_w_en_fall_ns = $&write_wl_w_en_fall_ns"
end
echo "missing_measures = $&missing"
echo "phase_errors = $&phase_errors"
.endc

.end
