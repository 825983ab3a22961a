blk_vsa: voltage sense amplifier, +-30 mV decisions at three common modes and the hold between strobes
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/vsa.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.temp 25
.param vpre=1.33 cmlo=0.4 cmhi=1.4
.param cmmid={(cmlo + cmhi)/2} half_diff=0.015

* SUPPLIES
* The VSAs have their own supply, so their current is measured alone.
vvsa VDD 0 {vdd}
vdrv drv_vdd 0 {vdd}
vss vss 0 0

* STROBE
* Three reads 20 ns apart. The strobe goes through the last two stages of the read timing
* (3.36/1.68 and 10/5 um) onto a line with 16 VSAs and 20 fF of wire.
vsae sae_in 0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0
+ 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0)
xs5p sae_mid sae_in drv_vdd drv_vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xs5n sae_mid sae_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xs6p saed sae_mid drv_vdd drv_vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xs6n saed sae_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
csaed saed vss 20f

* CSA OUTPUT MODEL
* Each node is driven through 5 kohm from a level that precharges to vpre, then ramps to its
* strobe level over 6 ns, so the VSA's own load is charged as in the CSA. The switch opens
* 1 ns before the strobe, because the CSA's current sources leave the node on its capacitance,
* and closes again 0.5 ns after the strobe falls, for the next precharge.
.model csa_switch sw vt={vdd/2} vh=0.1 ron=5k roff=1e12
vswitch switch_on 0 pwl(0 {vdd} 9n {vdd} 9.05n 0 15.5n 0 15.55n {vdd}
+ 29n {vdd} 29.05n 0 35.5n 0 35.55n {vdd} 49n {vdd} 49.05n 0 55.5n 0 55.55n {vdd})
.subckt csa_model CSO CSOB ON VSS cm=1 sign=1 vpre=1.3 half_diff=0.015
vp plus 0 pwl(0 {vpre} 2n {vpre} 8n {cm + sign*half_diff} 15.5n {cm + sign*half_diff} 16n {vpre}
+ 22n {vpre} 28n {cm - sign*half_diff} 35.5n {cm - sign*half_diff} 36n {vpre}
+ 42n {vpre} 48n {cm + sign*half_diff} 55.5n {cm + sign*half_diff} 56n {vpre})
vm minus 0 pwl(0 {vpre} 2n {vpre} 8n {cm - sign*half_diff} 15.5n {cm - sign*half_diff} 16n {vpre}
+ 22n {vpre} 28n {cm + sign*half_diff} 35.5n {cm + sign*half_diff} 36n {vpre}
+ 42n {vpre} 48n {cm - sign*half_diff} 55.5n {cm - sign*half_diff} 56n {vpre})
splus plus CSO ON VSS csa_switch
sminus minus CSOB ON VSS csa_switch
ccso CSO VSS 3f
ccsob CSOB VSS 3f
.ends

* COLUMNS UNDER TEST
* Columns 0 to 5: low, middle and high common mode, each starting with CSO above CSOB (a 0)
* and below it (a 1). Every read has the opposite sign of the one before.
xcsa0 n0 nb0 switch_on vss csa_model cm={cmlo} sign=1 vpre={vpre} half_diff={half_diff}
xcsa1 n1 nb1 switch_on vss csa_model cm={cmlo} sign=-1 vpre={vpre} half_diff={half_diff}
xcsa2 n2 nb2 switch_on vss csa_model cm={cmmid} sign=1 vpre={vpre} half_diff={half_diff}
xcsa3 n3 nb3 switch_on vss csa_model cm={cmmid} sign=-1 vpre={vpre} half_diff={half_diff}
xcsa4 n4 nb4 switch_on vss csa_model cm={cmhi} sign=1 vpre={vpre} half_diff={half_diff}
xcsa5 n5 nb5 switch_on vss csa_model cm={cmhi} sign=-1 vpre={vpre} half_diff={half_diff}
* zero-volt sources that measure the strobe and node charges of column 0
vsaepin0 saed sae0 0
vcsopin0 n0 cso0 0
vcsobpin0 nb0 csob0 0
xvsa0 cso0 csob0 sae0 dout0 VDD vss vsa
xvsa1 n1 nb1 saed dout1 VDD vss vsa
xvsa2 n2 nb2 saed dout2 VDD vss vsa
xvsa3 n3 nb3 saed dout3 VDD vss vsa
xvsa4 n4 nb4 saed dout4 VDD vss vsa
xvsa5 n5 nb5 saed dout5 VDD vss vsa
cdout0 dout0 vss 20f
cdout1 dout1 vss 20f
cdout2 dout2 vss 20f
cdout3 dout3 vss 20f
cdout4 dout4 vss 20f
cdout5 dout5 vss 20f
xbuf0 dout0 vss vss drv_vdd drv_vdd next0 sky130_fd_sc_hd__buf_2
xbuf1 dout1 vss vss drv_vdd drv_vdd next1 sky130_fd_sc_hd__buf_2
xbuf2 dout2 vss vss drv_vdd drv_vdd next2 sky130_fd_sc_hd__buf_2
xbuf3 dout3 vss vss drv_vdd drv_vdd next3 sky130_fd_sc_hd__buf_2
xbuf4 dout4 vss vss drv_vdd drv_vdd next4 sky130_fd_sc_hd__buf_2
xbuf5 dout5 vss vss drv_vdd drv_vdd next5 sky130_fd_sc_hd__buf_2

* THE OTHER TEN COLUMNS ON THE STROBE LINE
xcsa6 n6 nb6 switch_on vss csa_model cm={cmmid} sign=1 vpre={vpre} half_diff={half_diff}
xcsa7 n7 nb7 switch_on vss csa_model cm={cmmid} sign=-1 vpre={vpre} half_diff={half_diff}
xcsa8 n8 nb8 switch_on vss csa_model cm={cmlo} sign=1 vpre={vpre} half_diff={half_diff}
xcsa9 n9 nb9 switch_on vss csa_model cm={cmlo} sign=-1 vpre={vpre} half_diff={half_diff}
xcsa10 n10 nb10 switch_on vss csa_model cm={cmhi} sign=1 vpre={vpre} half_diff={half_diff}
xcsa11 n11 nb11 switch_on vss csa_model cm={cmhi} sign=-1 vpre={vpre} half_diff={half_diff}
xcsa12 n12 nb12 switch_on vss csa_model cm={cmmid} sign=1 vpre={vpre} half_diff={half_diff}
xcsa13 n13 nb13 switch_on vss csa_model cm={cmmid} sign=-1 vpre={vpre} half_diff={half_diff}
xcsa14 n14 nb14 switch_on vss csa_model cm={cmlo} sign=1 vpre={vpre} half_diff={half_diff}
xcsa15 n15 nb15 switch_on vss csa_model cm={cmhi} sign=-1 vpre={vpre} half_diff={half_diff}
xvsa6 n6 nb6 saed dout6 VDD vss vsa
xvsa7 n7 nb7 saed dout7 VDD vss vsa
xvsa8 n8 nb8 saed dout8 VDD vss vsa
xvsa9 n9 nb9 saed dout9 VDD vss vsa
xvsa10 n10 nb10 saed dout10 VDD vss vsa
xvsa11 n11 nb11 saed dout11 VDD vss vsa
xvsa12 n12 nb12 saed dout12 VDD vss vsa
xvsa13 n13 nb13 saed dout13 VDD vss vsa
xvsa14 n14 nb14 saed dout14 VDD vss vsa
xvsa15 n15 nb15 saed dout15 VDD vss vsa
cdout6 dout6 vss 20f
cdout7 dout7 vss 20f
cdout8 dout8 vss 20f
cdout9 dout9 vss 20f
cdout10 dout10 vss 20f
cdout11 dout11 vss 20f
cdout12 dout12 vss 20f
cdout13 dout13 vss 20f
cdout14 dout14 vss 20f
cdout15 dout15 vss 20f

.control
set num_threads=1
save v(VDD) v(saed) v(sae0) i(vsaepin0) i(vcsopin0) i(vcsobpin0) i(vvsa)
+ v(cso0) v(csob0) v(n1) v(nb1) v(n2) v(nb2) v(n3) v(nb3) v(n4) v(nb4) v(n5) v(nb5)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
tran 10p 70n
let half = v(VDD)[0] / 2
let rail = v(VDD)[0]
let low_half = -half

* STROBE TIMES
meas tran strobe1 when v(saed)=half rise=1
meas tran strobe2 when v(saed)=half rise=2
meas tran strobe3 when v(saed)=half rise=3
let strobes = vector(4)
let strobes[0] = strobe1
let strobes[1] = strobe2
let strobes[2] = strobe3
let strobes[3] = 70n

* DECISIONS AND HOLDS
* A read with CSO above CSOB is a 0, which gives DOUT low. Each decision is timed from the
* strobe to a split of VDD/2 between the nodes and to DOUT at VDD/2 (the first read only
* for its value, since DOUT may already hold it). The hold runs from
* 3 ns after the strobe to the next strobe, through the precharge and the next integration.
let decide_errors = 0
let hold_errors = 0
let resolve_worst = 0
let dout_worst = 0
let diff_smallest = 1
let droop_worst = 0
let resolve_by_mode = vector(3) * 0
let column = 0
while column lt 6
  set c = "$&column"
  let mode = floor(column / 2)
  let sign = 1 - 2 * (column % 2)
  if column eq 0
    set p = cso0
    set m = csob0
  else
    set p = n$c
    set m = nb$c
  end
  let read = 0
  while read lt 3
    let start = strobes[read]
    let stop = strobes[read + 1]
    let settled = start + 3n
    let expect = sign * (1 - 2 * (read % 2))
    let split_wave = v($p) - v($m)
    meas tran split find split_wave at=$&start
    if abs(split) lt diff_smallest
      let diff_smallest = abs(split)
    end
    meas tran final find v(dout$c) at=$&settled
    if expect gt 0
      meas tran t_split when split_wave=half rise=last from=$&start to=$&settled
      if read gt 0
        meas tran t_dout when v(dout$c)=half fall=last from=$&start to=$&settled
      end
      meas tran worst max v(dout$c) from=$&settled to=$&stop
      let droop = worst
      if final gt half
        let decide_errors = decide_errors + 1
      end
      if worst gt half
        let hold_errors = hold_errors + 1
      end
    else
      meas tran t_split when split_wave=low_half fall=last from=$&start to=$&settled
      if read gt 0
        meas tran t_dout when v(dout$c)=half rise=last from=$&start to=$&settled
      end
      meas tran worst min v(dout$c) from=$&settled to=$&stop
      let droop = rail - worst
      if final lt half
        let decide_errors = decide_errors + 1
      end
      if worst lt half
        let hold_errors = hold_errors + 1
      end
    end
    let resolve = t_split - start
    let delay = 0
    if read gt 0
      let delay = t_dout - start
    end
    if resolve gt resolve_worst
      let resolve_worst = resolve
    end
    if resolve gt resolve_by_mode[mode]
      let resolve_by_mode[mode] = resolve
    end
    if delay gt dout_worst
      let dout_worst = delay
    end
    if droop gt droop_worst
      let droop_worst = droop
    end
    let read = read + 1
  end
  let column = column + 1
end

* LOADS AND CURRENT
* Idle current is the mean over the settled second precharge, 16 VSAs. The strobe and node loads
* are charge over swing on column 0: its strobe pin over the first rising edge, and its
* nodes over the first integration ramp, before the switch opens.
meas tran idle avg i(vvsa) from=18n to=22n
meas tran q_read integ i(vvsa) from=0 to=20n
meas tran q_strobe integ i(vsaepin0) from=9.5n to=11n
meas tran q_cso integ i(vcsopin0) from=2n to=8.9n
meas tran q_csob integ i(vcsobpin0) from=2n to=8.9n
meas tran v_start find v(cso0) at=2n
meas tran v_end find v(cso0) at=8.9n
meas tran vb_end find v(csob0) at=8.9n
let idle_na = -1e9 * idle / 16
let read_fj = -1e15 * q_read * rail / 16
let sae_load_ff = 1e15 * q_strobe / rail
let cso_load_ff = 1e15 * q_cso / (v_end - v_start)
let csob_load_ff = 1e15 * q_csob / (vb_end - v_start)
let resolve_ns = 1e9 * resolve_worst
let resolve_low_ns = 1e9 * resolve_by_mode[0]
let resolve_mid_ns = 1e9 * resolve_by_mode[1]
let resolve_high_ns = 1e9 * resolve_by_mode[2]
let dout_ns = 1e9 * dout_worst
let diff_mv = 1000 * diff_smallest
let hold_droop_mv = 1000 * droop_worst
let mode_low = (v(cso0) + v(csob0)) / 2
let mode_mid = (v(n2) + v(nb2)) / 2
let mode_high = (v(n4) + v(nb4)) / 2
meas tran cm_low find mode_low at=strobe1
meas tran cm_mid find mode_mid at=strobe1
meas tran cm_high find mode_high at=strobe1
echo "cm_low_v = $&cm_low"
echo "cm_mid_v = $&cm_mid"
echo "cm_high_v = $&cm_high"
echo "decide_errors = $&decide_errors"
echo "hold_errors = $&hold_errors"
echo "resolve_ns = $&resolve_ns"
echo "resolve_low_ns = $&resolve_low_ns"
echo "resolve_mid_ns = $&resolve_mid_ns"
echo "resolve_high_ns = $&resolve_high_ns"
echo "dout_ns = $&dout_ns"
echo "strobe_diff_mv = $&diff_mv"
echo "hold_droop_mv = $&hold_droop_mv"
echo "idle_na = $&idle_na"
echo "read_fj = $&read_fj"
echo "sae_load_ff = $&sae_load_ff"
echo "cso_load_ff = $&cso_load_ff"
echo "csob_load_ff = $&csob_load_ff"
.endc
.end
