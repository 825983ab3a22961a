por: power-on release of REFSET and preset of the reference row on a 10 us supply ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/vddet.spice
.include build/xschem/refcell.spice
.include build/xschem/blbias.spice
.param vdd=1.8

* SUPPLIES
* VDD and VDDA ramp together from 0 in 10 us through a few ohms each.
vsup sup 0 pwl(0 0 10u {vdd})
rvdd sup vdd 2
rvdda sup vdda 2
vss vss 0 0

* SEQUENCER INPUTS
* ref_preset pulses for 5 ns at 12.5 us, with 100 ps edges behind 500 ohm.
vpre pre0 0 pwl(0 0 12.5u 0 12.5001u {vdd} 12.505u {vdd} 12.5051u 0)
rpre pre0 ref_preset 500

* REF HOLD
* A row-decoder sized NMOS holds REF at ground. From 12.0 to 12.01 us the hold lets go and a
* PMOS lifts REF to VDD, which flips every reference cell, so the ref_preset pulse has work to do.
vhold hold0 0 pwl(0 0 10u {vdd} 12u {vdd} 12.0001u 0 12.012u 0 12.0121u {vdd})
rhold hold0 hold 500
vdist dist0 0 pwl(0 0 10u {vdd} 12.001u {vdd} 12.0011u 0 12.011u 0 12.0111u {vdd})
rdist dist0 dist 500
xrefhold ref hold vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrefdist ref dist vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VDD DETECTOR AND REFSET DRIVER
xvddet vdd vss ref_preset refset ready vddet

* REFERENCE ROW
* Each column has its own bit-line pair and bit-line bias in standby, which holds the lines at VDDA.
* Sensing is off: the feeds are parked off, the holders on and the replica bias at VDDA.
xref0 bl0 blb0 ref refset vdda vss refcell
xbias0 bl0 blb0 xl0 xr0 xl0 xr0 vdda vss vss vss vss vdda vss blbias
xref1 bl1 blb1 ref refset vdda vss refcell
xbias1 bl1 blb1 xl1 xr1 xl1 xr1 vdda vss vss vss vss vdda vss blbias
xref2 bl2 blb2 ref refset vdda vss refcell
xbias2 bl2 blb2 xl2 xr2 xl2 xr2 vdda vss vss vss vss vdda vss blbias
xref3 bl3 blb3 ref refset vdda vss refcell
xbias3 bl3 blb3 xl3 xr3 xl3 xr3 vdda vss vss vss vss vdda vss blbias
xref4 bl4 blb4 ref refset vdda vss refcell
xbias4 bl4 blb4 xl4 xr4 xl4 xr4 vdda vss vss vss vss vdda vss blbias
xref5 bl5 blb5 ref refset vdda vss refcell
xbias5 bl5 blb5 xl5 xr5 xl5 xr5 vdda vss vss vss vss vdda vss blbias
xref6 bl6 blb6 ref refset vdda vss refcell
xbias6 bl6 blb6 xl6 xr6 xl6 xr6 vdda vss vss vss vss vdda vss blbias
xref7 bl7 blb7 ref refset vdda vss refcell
xbias7 bl7 blb7 xl7 xr7 xl7 xr7 vdda vss vss vss vss vdda vss blbias
xref8 bl8 blb8 ref refset vdda vss refcell
xbias8 bl8 blb8 xl8 xr8 xl8 xr8 vdda vss vss vss vss vdda vss blbias
xref9 bl9 blb9 ref refset vdda vss refcell
xbias9 bl9 blb9 xl9 xr9 xl9 xr9 vdda vss vss vss vss vdda vss blbias
xref10 bl10 blb10 ref refset vdda vss refcell
xbias10 bl10 blb10 xl10 xr10 xl10 xr10 vdda vss vss vss vss vdda vss blbias
xref11 bl11 blb11 ref refset vdda vss refcell
xbias11 bl11 blb11 xl11 xr11 xl11 xr11 vdda vss vss vss vss vdda vss blbias
xref12 bl12 blb12 ref refset vdda vss refcell
xbias12 bl12 blb12 xl12 xr12 xl12 xr12 vdda vss vss vss vss vdda vss blbias
xref13 bl13 blb13 ref refset vdda vss refcell
xbias13 bl13 blb13 xl13 xr13 xl13 xr13 vdda vss vss vss vss vdda vss blbias
xref14 bl14 blb14 ref refset vdda vss refcell
xbias14 bl14 blb14 xl14 xr14 xl14 xr14 vdda vss vss vss vss vdda vss blbias
xref15 bl15 blb15 ref refset vdda vss refcell
xbias15 bl15 blb15 xl15 xr15 xl15 xr15 vdda vss vss vss vss vdda vss blbias

.control
set num_threads=1
save v(vdd) v(ready) v(refset) v(xref0.rn) v(xref0.rnb) v(xref1.rn) v(xref1.rnb) v(xref2.rn) v(xref2.rnb) v(xref3.rn) v(xref3.rnb) v(xref4.rn) v(xref4.rnb) v(xref5.rn) v(xref5.rnb) v(xref6.rn) v(xref6.rnb) v(xref7.rn) v(xref7.rnb) v(xref8.rn) v(xref8.rnb) v(xref9.rn) v(xref9.rnb) v(xref10.rn) v(xref10.rnb) v(xref11.rn) v(xref11.rnb) v(xref12.rn) v(xref12.rnb) v(xref13.rn) v(xref13.rnb) v(xref14.rn) v(xref14.rnb) v(xref15.rn) v(xref15.rnb)
tran 10n 13.6u
let dready = v(ready) - 0.5*v(vdd)

* RELEASE
* The last rise of ready during the ramp and the hold is the release.
let trise = -1
meas tran trise when dready=0 rise=last from=0 to=11.5u
let vrise = -1
if trise > 0
  meas tran vrise find v(vdd) at=trise
end
let readyend = -1
meas tran readyend find dready at=11.5u

* State of one reference cell just before the release, printed as a note and not judged.
* At cold corners RN sits only a threshold below RNB here, and the cells flip high as REFSET falls.
let tpre = trise - 100n
let prern = -1
let prernb = -1
if trise > 100n
  meas tran prern find v(xref0.rn) at=$&tpre
  meas tran prernb find v(xref0.rnb) at=$&tpre
end
let refsetend = 1
meas tran refsetend find v(refset) at=11.5u

* PRESET OF EVERY REFERENCE CELL
* A cell fails when RN is below RNB after the ramp or after the ref_preset pulse, each time with
* REFSET low for at least 1 us. The disturb before the pulse must flip every cell, or the second
* check is void.
let failures = 0
let flipped = 0
let measured = 0
let gap0 = v(xref0.rn) - v(xref0.rnb)
let ramp_gap = -9
let disturb_gap = 9
let preset_gap = -9
meas tran ramp_gap find gap0 at=11.5u
meas tran disturb_gap find gap0 at=12.4u
meas tran preset_gap find gap0 at=13.6u
if ramp_gap > -9 & disturb_gap < 9 & preset_gap > -9
  let measured = measured + 1
end
if ramp_gap < 0 | preset_gap < 0
  let failures = failures + 1
end
if disturb_gap < 0
  let flipped = flipped + 1
end
let gap1 = v(xref1.rn) - v(xref1.rnb)
let ramp_gap = -9
let disturb_gap = 9
let preset_gap = -9
meas tran ramp_gap find gap1 at=11.5u
meas tran disturb_gap find gap1 at=12.4u
meas tran preset_gap find gap1 at=13.6u
if ramp_gap > -9 & disturb_gap < 9 & preset_gap > -9
  let measured = measured + 1
end
if ramp_gap < 0 | preset_gap < 0
  let failures = failures + 1
end
if disturb_gap < 0
  let flipped = flipped + 1
end
let gap2 = v(xref2.rn) - v(xref2.rnb)
let ramp_gap = -9
let disturb_gap = 9
let preset_gap = -9
meas tran ramp_gap find gap2 at=11.5u
meas tran disturb_gap find gap2 at=12.4u
meas tran preset_gap find gap2 at=13.6u
if ramp_gap > -9 & disturb_gap < 9 & preset_gap > -9
  let measured = measured + 1
end
if ramp_gap < 0 | preset_gap < 0
  let failures = failures + 1
end
if disturb_gap < 0
  let flipped = flipped + 1
end
let gap3 = v(xref3.rn) - v(xref3.rnb)
let ramp_gap = -9
let disturb_gap = 9
let preset_gap = -9
meas tran ramp_gap find gap3 at=11.5u
meas tran disturb_gap find gap3 at=12.4u
meas tran preset_gap find gap3 at=13.6u
if ramp_gap > -9 & disturb_gap < 9 & preset_gap > -9
  let measured = measured + 1
end
if ramp_gap < 0 | preset_gap < 0
  let failures = failures + 1
end
if disturb_gap < 0
  let flipped = flipped + 1
end
let gap4 = v(xref4.rn) - v(xref4.rnb)
let ramp_gap = -9
let disturb_gap = 9
let preset_gap = -9
meas tran ramp_gap find gap4 at=11.5u
meas tran disturb_gap find gap4 at=12.4u
meas tran preset_gap find gap4 at=13.6u
if ramp_gap > -9 & disturb_gap < 9 & preset_gap > -9
  let measured = measured + 1
end
if ramp_gap < 0 | preset_gap < 0
  let failures = failures + 1
end
if disturb_gap < 0
  let flipped = flipped + 1
end
let gap5 = v(xref5.rn) - v(xref5.rnb)
let ramp_gap = -9
let disturb_gap = 9
let preset_gap = -9
meas tran ramp_gap find gap5 at=11.5u
meas tran disturb_gap find gap5 at=12.4u
meas tran preset_gap find gap5 at=13.6u
if ramp_gap > -9 & disturb_gap < 9 & preset_gap > -9
  let measured = measured + 1
end
if ramp_gap < 0 | preset_gap < 0
  let failures = failures + 1
end
if disturb_gap < 0
  let flipped = flipped + 1
end
let gap6 = v(xref6.rn) - v(xref6.rnb)
let ramp_gap = -9
let disturb_gap = 9
let preset_gap = -9
meas tran ramp_gap find gap6 at=11.5u
meas tran disturb_gap find gap6 at=12.4u
meas tran preset_gap find gap6 at=13.6u
if ramp_gap > -9 & disturb_gap < 9 & preset_gap > -9
  let measured = measured + 1
end
if ramp_gap < 0 | preset_gap < 0
  let failures = failures + 1
end
if disturb_gap < 0
  let flipped = flipped + 1
end
let gap7 = v(xref7.rn) - v(xref7.rnb)
let ramp_gap = -9
let disturb_gap = 9
let preset_gap = -9
meas tran ramp_gap find gap7 at=11.5u
meas tran disturb_gap find gap7 at=12.4u
meas tran preset_gap find gap7 at=13.6u
if ramp_gap > -9 & disturb_gap < 9 & preset_gap > -9
  let measured = measured + 1
end
if ramp_gap < 0 | preset_gap < 0
  let failures = failures + 1
end
if disturb_gap < 0
  let flipped = flipped + 1
end
let gap8 = v(xref8.rn) - v(xref8.rnb)
let ramp_gap = -9
let disturb_gap = 9
let preset_gap = -9
meas tran ramp_gap find gap8 at=11.5u
meas tran disturb_gap find gap8 at=12.4u
meas tran preset_gap find gap8 at=13.6u
if ramp_gap > -9 & disturb_gap < 9 & preset_gap > -9
  let measured = measured + 1
end
if ramp_gap < 0 | preset_gap < 0
  let failures = failures + 1
end
if disturb_gap < 0
  let flipped = flipped + 1
end
let gap9 = v(xref9.rn) - v(xref9.rnb)
let ramp_gap = -9
let disturb_gap = 9
let preset_gap = -9
meas tran ramp_gap find gap9 at=11.5u
meas tran disturb_gap find gap9 at=12.4u
meas tran preset_gap find gap9 at=13.6u
if ramp_gap > -9 & disturb_gap < 9 & preset_gap > -9
  let measured = measured + 1
end
if ramp_gap < 0 | preset_gap < 0
  let failures = failures + 1
end
if disturb_gap < 0
  let flipped = flipped + 1
end
let gap10 = v(xref10.rn) - v(xref10.rnb)
let ramp_gap = -9
let disturb_gap = 9
let preset_gap = -9
meas tran ramp_gap find gap10 at=11.5u
meas tran disturb_gap find gap10 at=12.4u
meas tran preset_gap find gap10 at=13.6u
if ramp_gap > -9 & disturb_gap < 9 & preset_gap > -9
  let measured = measured + 1
end
if ramp_gap < 0 | preset_gap < 0
  let failures = failures + 1
end
if disturb_gap < 0
  let flipped = flipped + 1
end
let gap11 = v(xref11.rn) - v(xref11.rnb)
let ramp_gap = -9
let disturb_gap = 9
let preset_gap = -9
meas tran ramp_gap find gap11 at=11.5u
meas tran disturb_gap find gap11 at=12.4u
meas tran preset_gap find gap11 at=13.6u
if ramp_gap > -9 & disturb_gap < 9 & preset_gap > -9
  let measured = measured + 1
end
if ramp_gap < 0 | preset_gap < 0
  let failures = failures + 1
end
if disturb_gap < 0
  let flipped = flipped + 1
end
let gap12 = v(xref12.rn) - v(xref12.rnb)
let ramp_gap = -9
let disturb_gap = 9
let preset_gap = -9
meas tran ramp_gap find gap12 at=11.5u
meas tran disturb_gap find gap12 at=12.4u
meas tran preset_gap find gap12 at=13.6u
if ramp_gap > -9 & disturb_gap < 9 & preset_gap > -9
  let measured = measured + 1
end
if ramp_gap < 0 | preset_gap < 0
  let failures = failures + 1
end
if disturb_gap < 0
  let flipped = flipped + 1
end
let gap13 = v(xref13.rn) - v(xref13.rnb)
let ramp_gap = -9
let disturb_gap = 9
let preset_gap = -9
meas tran ramp_gap find gap13 at=11.5u
meas tran disturb_gap find gap13 at=12.4u
meas tran preset_gap find gap13 at=13.6u
if ramp_gap > -9 & disturb_gap < 9 & preset_gap > -9
  let measured = measured + 1
end
if ramp_gap < 0 | preset_gap < 0
  let failures = failures + 1
end
if disturb_gap < 0
  let flipped = flipped + 1
end
let gap14 = v(xref14.rn) - v(xref14.rnb)
let ramp_gap = -9
let disturb_gap = 9
let preset_gap = -9
meas tran ramp_gap find gap14 at=11.5u
meas tran disturb_gap find gap14 at=12.4u
meas tran preset_gap find gap14 at=13.6u
if ramp_gap > -9 & disturb_gap < 9 & preset_gap > -9
  let measured = measured + 1
end
if ramp_gap < 0 | preset_gap < 0
  let failures = failures + 1
end
if disturb_gap < 0
  let flipped = flipped + 1
end
let gap15 = v(xref15.rn) - v(xref15.rnb)
let ramp_gap = -9
let disturb_gap = 9
let preset_gap = -9
meas tran ramp_gap find gap15 at=11.5u
meas tran disturb_gap find gap15 at=12.4u
meas tran preset_gap find gap15 at=13.6u
if ramp_gap > -9 & disturb_gap < 9 & preset_gap > -9
  let measured = measured + 1
end
if ramp_gap < 0 | preset_gap < 0
  let failures = failures + 1
end
if disturb_gap < 0
  let flipped = flipped + 1
end

if trise > 0 & readyend > 0 & refsetend < 0.05 & measured = 16 & flipped = 16
  echo "note: 100 ns before the release, cell 0 has RN $&prern V and RNB $&prernb V"
  echo "release_v = $&vrise"
  echo "preset_failures = $&failures"
else
  echo "error: release or preset check void (trise $&trise, ready at 11.5 us $&readyend, refset $&refsetend, cells $&measured, flipped $&flipped)"
end
.endc
.end
