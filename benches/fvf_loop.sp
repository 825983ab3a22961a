citram4 read loop: phase margin of the bit-line feed and its step response
* One blbias with its lines: BL carries 16 cells and a cell's read current, BLB carries 16 cells
* storing 1 and the reference cell, idle. The sink gate comes from a row driver at the code
* tcode, the feed is on and the holders off, as in the middle of a read. Code 1 lies inside
* the passing window at tt, ff and fs; at code 3 and above a static read current at ff is
* the crowbar current of a flipping cell.
* The BL loop of the first copy is opened between the sensing drain DL and the feed gate XL:
* a 1 GH inductor closes it for the operating point and a 1 F capacitor injects the test
* signal, so the loop gain is -v(dl)/v(xl). The second copy runs closed for the step.

.param tcode=1 t0={tcode - 2*floor(tcode/2)} t1={floor(tcode/2) - 2*floor(tcode/4)} t2={floor(tcode/4)}

* SUPPLIES
vvdd VDD 0 {vdd}
vvdda VDDA 0 {vdd}
vvss VSS 0 0
vt0 tw0 VSS {t0*vdd}
vt1 tw1 VSS {t1*vdd}
vt2 tw2 VSS {t2*vdd}
vtb0 twb0 VSS {(1-t0)*vdd}
vtb1 twb1 VSS {(1-t1)*vdd}
vtb2 twb2 VSS {(1-t2)*vdd}

* SHARED BIAS AT THE CODE
xwlbias pb VDD VSS wlbias
xsbn VDD VDD VDD tw0 tw1 tw2 sbn pb VDD VSS refdrv
xrb sbn sbp VDD VSS VDDA VSS rdbias

* OPEN LOOP COPY
xwl1 VDD VDD VDD vm1 vp1 wl1 VDD VSS wldrv
xlad1 vm1 vp1 pb twb0 twb1 twb2 VDD VSS wlladder
xdut1 bl1 blb1 dl1 dr1 xl1 dr1 sbp sbn VDD VDD VSS VDDA VSS blbias
lbreak dl1 xl1 1G
cinj xl1 inj 1
vinj inj VSS dc 0 ac 1
xcsa1 xl1 dr1 cso1 csob1 VDD VSS VDD VDDA VSS csa
* A static read flips a cell, so the open-loop copy draws its cell current through a copy of
* the cell's read path (MPB and MNB with DN at V_WL) instead of a latch.
xrp1 rn1 wl1 bl1_0 VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn1 rn1 wl1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1_0 bl1_0 blb1_0 VSS VSS VDDA VSS cell4t
xb1_1 bl1_0 blb1_0 VSS VSS VDDA VSS cell4t
xb1_2 bl1_0 blb1_0 VSS VSS VDDA VSS cell4t
xb1_3 bl1_0 blb1_0 VSS VSS VDDA VSS cell4t
xb1_4 bl1_0 blb1_0 VSS VSS VDDA VSS cell4t
xb1_5 bl1_0 blb1_0 VSS VSS VDDA VSS cell4t
xb1_6 bl1_0 blb1_0 VSS VSS VDDA VSS cell4t
xb1_7 bl1_0 blb1_0 VSS VSS VDDA VSS cell4t
xb1_8 bl1_8 blb1_8 VSS VSS VDDA VSS cell4t
xb1_9 bl1_8 blb1_8 VSS VSS VDDA VSS cell4t
xb1_10 bl1_8 blb1_8 VSS VSS VDDA VSS cell4t
xb1_11 bl1_8 blb1_8 VSS VSS VDDA VSS cell4t
xb1_12 bl1_8 blb1_8 VSS VSS VDDA VSS cell4t
xb1_13 bl1_8 blb1_8 VSS VSS VDDA VSS cell4t
xb1_14 bl1_8 blb1_8 VSS VSS VDDA VSS cell4t
xb1_15 bl1_8 blb1_8 VSS VSS VDDA VSS cell4t
xr1 bl1_8 blb1_8 VSS VSS VDDA VSS refcell
* line wire, 2.3 ohm and 0.3 fF a cell, lumped in two halves
rbl1a bl1 bl1_0 18
rbl1b bl1_0 bl1_8 18
rbb1a blb1 blb1_0 18
rbb1b blb1_0 blb1_8 18
cbl1a bl1_0 VSS 2.4f
cbl1b bl1_8 VSS 2.4f
cbb1a blb1_0 VSS 2.4f
cbb1b blb1_8 VSS 2.4f

* CLOSED LOOP COPY FOR THE STEP
* Row 0 of BL stores 0; its word line rises at 2 ns, so the cell current steps in.
vstep en2 VSS pwl(0 0 2n 0 2.1n {vdd})
xwl2 VDD VDD en2 vm2 vp2 wl2 VDD VSS wldrv
xlad2 vm2 vp2 pb twb0 twb1 twb2 VDD VSS wlladder
xdut2 bl2 blb2 xl2 xr2 xl2 xr2 sbp sbn VDD VDD VSS VDDA VSS blbias
xcsa2 xl2 xr2 cso2 csob2 VDD VSS VDD VDDA VSS csa
xc2_0 bl2_0 blb2_0 wl2 VSS VDDA VSS cell4t
xb2_1 bl2_0 blb2_0 VSS VSS VDDA VSS cell4t
xb2_2 bl2_0 blb2_0 VSS VSS VDDA VSS cell4t
xb2_3 bl2_0 blb2_0 VSS VSS VDDA VSS cell4t
xb2_4 bl2_0 blb2_0 VSS VSS VDDA VSS cell4t
xb2_5 bl2_0 blb2_0 VSS VSS VDDA VSS cell4t
xb2_6 bl2_0 blb2_0 VSS VSS VDDA VSS cell4t
xb2_7 bl2_0 blb2_0 VSS VSS VDDA VSS cell4t
xb2_8 bl2_8 blb2_8 VSS VSS VDDA VSS cell4t
xb2_9 bl2_8 blb2_8 VSS VSS VDDA VSS cell4t
xb2_10 bl2_8 blb2_8 VSS VSS VDDA VSS cell4t
xb2_11 bl2_8 blb2_8 VSS VSS VDDA VSS cell4t
xb2_12 bl2_8 blb2_8 VSS VSS VDDA VSS cell4t
xb2_13 bl2_8 blb2_8 VSS VSS VDDA VSS cell4t
xb2_14 bl2_8 blb2_8 VSS VSS VDDA VSS cell4t
xb2_15 bl2_8 blb2_8 VSS VSS VDDA VSS cell4t
xr2 bl2_8 blb2_8 VSS VSS VDDA VSS refcell
rbl2a bl2 bl2_0 18
rbl2b bl2_0 bl2_8 18
rbb2a blb2 blb2_0 18
rbb2b blb2_0 blb2_8 18
cbl2a bl2_0 VSS 2.4f
cbl2b bl2_8 VSS 2.4f
cbb2a blb2_0 VSS 2.4f
cbb2b blb2_8 VSS 2.4f

* STARTING DATA
* Every latch is given its state, because an operating point left to itself finds the cells
* metastable, and then they draw tens of uA from the lines.
.nodeset v(xc1_0.dn)={vdd} v(xc1_0.dnb)=0 v(xb1_1.dn)={vdd} v(xb1_1.dnb)=0 v(xb1_2.dn)={vdd} v(xb1_2.dnb)=0 v(xb1_3.dn)={vdd} v(xb1_3.dnb)=0
.ic v(xc1_0.dn)={vdd} v(xc1_0.dnb)=0 v(xb1_1.dn)={vdd} v(xb1_1.dnb)=0 v(xb1_2.dn)={vdd} v(xb1_2.dnb)=0 v(xb1_3.dn)={vdd} v(xb1_3.dnb)=0
.nodeset v(xb1_4.dn)={vdd} v(xb1_4.dnb)=0 v(xb1_5.dn)={vdd} v(xb1_5.dnb)=0 v(xb1_6.dn)={vdd} v(xb1_6.dnb)=0 v(xb1_7.dn)={vdd} v(xb1_7.dnb)=0
.ic v(xb1_4.dn)={vdd} v(xb1_4.dnb)=0 v(xb1_5.dn)={vdd} v(xb1_5.dnb)=0 v(xb1_6.dn)={vdd} v(xb1_6.dnb)=0 v(xb1_7.dn)={vdd} v(xb1_7.dnb)=0
.nodeset v(xb1_8.dn)={vdd} v(xb1_8.dnb)=0 v(xb1_9.dn)={vdd} v(xb1_9.dnb)=0 v(xb1_10.dn)={vdd} v(xb1_10.dnb)=0 v(xb1_11.dn)={vdd} v(xb1_11.dnb)=0
.ic v(xb1_8.dn)={vdd} v(xb1_8.dnb)=0 v(xb1_9.dn)={vdd} v(xb1_9.dnb)=0 v(xb1_10.dn)={vdd} v(xb1_10.dnb)=0 v(xb1_11.dn)={vdd} v(xb1_11.dnb)=0
.nodeset v(xb1_12.dn)={vdd} v(xb1_12.dnb)=0 v(xb1_13.dn)={vdd} v(xb1_13.dnb)=0 v(xb1_14.dn)={vdd} v(xb1_14.dnb)=0 v(xb1_15.dn)={vdd} v(xb1_15.dnb)=0
.ic v(xb1_12.dn)={vdd} v(xb1_12.dnb)=0 v(xb1_13.dn)={vdd} v(xb1_13.dnb)=0 v(xb1_14.dn)={vdd} v(xb1_14.dnb)=0 v(xb1_15.dn)={vdd} v(xb1_15.dnb)=0
.nodeset v(xr1.rn)={vdd} v(xr1.rnb)=0 v(xc2_0.dn)=0 v(xc2_0.dnb)={vdd} v(xb2_1.dn)={vdd} v(xb2_1.dnb)=0 v(xb2_2.dn)={vdd} v(xb2_2.dnb)=0
.ic v(xr1.rn)={vdd} v(xr1.rnb)=0 v(xc2_0.dn)=0 v(xc2_0.dnb)={vdd} v(xb2_1.dn)={vdd} v(xb2_1.dnb)=0 v(xb2_2.dn)={vdd} v(xb2_2.dnb)=0
.nodeset v(xb2_3.dn)={vdd} v(xb2_3.dnb)=0 v(xb2_4.dn)={vdd} v(xb2_4.dnb)=0 v(xb2_5.dn)={vdd} v(xb2_5.dnb)=0 v(xb2_6.dn)={vdd} v(xb2_6.dnb)=0
.ic v(xb2_3.dn)={vdd} v(xb2_3.dnb)=0 v(xb2_4.dn)={vdd} v(xb2_4.dnb)=0 v(xb2_5.dn)={vdd} v(xb2_5.dnb)=0 v(xb2_6.dn)={vdd} v(xb2_6.dnb)=0
.nodeset v(xb2_7.dn)={vdd} v(xb2_7.dnb)=0 v(xb2_8.dn)={vdd} v(xb2_8.dnb)=0 v(xb2_9.dn)={vdd} v(xb2_9.dnb)=0 v(xb2_10.dn)={vdd} v(xb2_10.dnb)=0
.ic v(xb2_7.dn)={vdd} v(xb2_7.dnb)=0 v(xb2_8.dn)={vdd} v(xb2_8.dnb)=0 v(xb2_9.dn)={vdd} v(xb2_9.dnb)=0 v(xb2_10.dn)={vdd} v(xb2_10.dnb)=0
.nodeset v(xb2_11.dn)={vdd} v(xb2_11.dnb)=0 v(xb2_12.dn)={vdd} v(xb2_12.dnb)=0 v(xb2_13.dn)={vdd} v(xb2_13.dnb)=0 v(xb2_14.dn)={vdd} v(xb2_14.dnb)=0
.ic v(xb2_11.dn)={vdd} v(xb2_11.dnb)=0 v(xb2_12.dn)={vdd} v(xb2_12.dnb)=0 v(xb2_13.dn)={vdd} v(xb2_13.dnb)=0 v(xb2_14.dn)={vdd} v(xb2_14.dnb)=0
.nodeset v(xb2_15.dn)={vdd} v(xb2_15.dnb)=0 v(xr2.rn)={vdd} v(xr2.rnb)=0
.ic v(xb2_15.dn)={vdd} v(xb2_15.dnb)=0 v(xr2.rn)={vdd} v(xr2.rnb)=0

* The row drivers' bias (wlbias) is a self-biased loop: with the default 100 iterations the
* operating point fell back to gmin stepping, which dropped the nodesets and left every
* cell metastable, so the direct solve gets more iterations and the bias a starting guess
* on PB alone. Guesses on the bias's inner nodes as well led the direct solve at tt and fs
* to a point with every cell metastable and 48 to 111 uA in the feed.
.option itl1=1000
.nodeset v(pb)={vdd-1.15}

.control
set num_threads=1
op
let line_mv = 1000 * (v(VDDA) - v(bl1))
echo "line_below_vdda_mv = $&line_mv"
let feed_ua = 1e6 * @m.xdut1.xmpl.msky130_fd_pr__pfet_01v8[id]
echo "feed_ua = $&feed_ua"

ac dec 40 10k 20G
let loop = -v(dl1) / v(xl1)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac gain_db find loop_db at=10k
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf
let pm = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
echo "dc_gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&pm"

tran 5p 12n
meas tran final avg v(bl2) from=10n to=12n
meas tran dip min v(bl2) from=2n to=12n
let dip_mv = 1000 * (final - dip)
let upper = final + 0.005
let lower = final - 0.005
meas tran last_out when v(bl2)=lower cross=last
let settle_ns = (last_out - 2e-9) * 1e9
echo "step_dip_mv = $&dip_mv"
echo "step_settle_ns = $&settle_ns"
.endc
.end
