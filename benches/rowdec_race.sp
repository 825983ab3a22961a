rowdec_race: the address and wl_rw_en change on the same clock edge, no other line rises
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/wldrv.spice
.include build/xschem/wlladder.spice
.include build/xschem/wlbias.spice
.include build/xschem/rdinv.spice
.include build/xschem/rdand2.spice
.include build/xschem/rdand2x.spice
.include spice/rowdec.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.temp 25

* ADDRESS 0 TO 15, ONE READ EVERY 20 NS
* The sequencer registers the address and raises wl_rw_en on one clock edge, so both
* reach the macro through kit buffers at the same time.
vdd vdd 0 {vdd}
vss vss 0 0
va0 s0 0 pulse(0 {vdd} 20n 0.1n 0.1n 19.9n 40n)
va1 s1 0 pulse(0 {vdd} 40n 0.1n 0.1n 39.9n 80n)
va2 s2 0 pulse(0 {vdd} 80n 0.1n 0.1n 79.9n 160n)
va3 s3 0 pulse(0 {vdd} 160n 0.1n 0.1n 159.9n 320n)
vrw srw 0 pulse(0 {vdd} 0 0.1n 0.1n 9.9n 20n)
xb0 s0 vss vss vdd vdd addr0 sky130_fd_sc_hd__buf_2
xb1 s1 vss vss vdd vdd addr1 sky130_fd_sc_hd__buf_2
xb2 s2 vss vss vdd vdd addr2 sky130_fd_sc_hd__buf_2
xb3 s3 vss vss vdd vdd addr3 sky130_fd_sc_hd__buf_2
xbrw srw vss vss vdd vdd rw sky130_fd_sc_hd__buf_2
vw w 0 0
vref ref_en 0 0
vrdy ready 0 {vdd}
vt0 t0 0 {vdd}
vt1 t1 0 0
vt2 t2 0 {vdd}

* DECODER WITH 16 CELLS ON EACH WL_RW
xdec addr0 addr1 addr2 addr3 rw w ref_en ready t0 t1 t2
+ wlrw0 wlrw1 wlrw2 wlrw3 wlrw4 wlrw5 wlrw6 wlrw7 wlrw8 wlrw9 wlrw10 wlrw11 wlrw12 wlrw13 wlrw14 wlrw15
+ wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ ref pb vdd vss rowdec
xbias pb vdd vss wlbias
c0 wlrw0 0 33f
c1 wlrw1 0 33f
c2 wlrw2 0 33f
c3 wlrw3 0 33f
c4 wlrw4 0 33f
c5 wlrw5 0 33f
c6 wlrw6 0 33f
c7 wlrw7 0 33f
c8 wlrw8 0 33f
c9 wlrw9 0 33f
c10 wlrw10 0 33f
c11 wlrw11 0 33f
c12 wlrw12 0 33f
c13 wlrw13 0 33f
c14 wlrw14 0 33f
c15 wlrw15 0 33f

.control
set num_threads=1
save wlrw0 wlrw1 wlrw2 wlrw3 wlrw4 wlrw5 wlrw6 wlrw7 wlrw8 wlrw9 wlrw10 wlrw11 wlrw12 wlrw13 wlrw14 wlrw15
tran 10p 320n
let worst = 0
let k = 0
while k < 16
  let from = k * 20e-9
  let to = from + 12e-9
  let r = 0
  while r < 16
    if r ne k
      meas tran peak max v(wlrw$&r) from=$&from to=$&to
      if peak gt worst
        let worst = peak
      end
    end
    let r = r + 1
  end
  let k = k + 1
end
let worst_mv = 1000 * worst
echo "race_other_line_max_mv = $&worst_mv"
.endc
.end
