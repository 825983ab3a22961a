blk_wlbias: start-up and supply dependence of the row drivers' current bias
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/wlbias.spice
.include build/xschem/wlladder.spice
.param vdd=1.8
.param tramp=10u

* SUPPLY
* VDD ramps from 0 through 2 ohm, once over 10 us (the por bench's ramp) and once over 100 ns.
vsup sup 0 pwl(0 0 {tramp} {vdd})
rvdd sup vdd 2
vss vss 0 0

* BIAS AND ITS LOAD
* The bias gate PB carries the current sources of the three macro ladders and of the
* read bias's replica driver (the same as a ladder's). The WL_RW ladder's source feeds a
* 0 V meter into a node held at 1.1 V, the rail's level while a line is up; the
* other three sources sit idle with their rails at VDD, as in standby.
xbias pb vdd vss wlbias
xlrw vm vp pb vdd vdd vdd vdd vss wlladder
vrail vp vpm 0
vhold vpm 0 1.1
xlw vmw vdd pb vdd vdd vdd vdd vss wlladder
xlref vmref vdd pb vdd vdd vdd vdd vss wlladder
* replica driver's source
xlr vmr vdd pb vdd vdd vdd vdd vss wlladder

.control
set num_threads=1
save v(pb) v(vdd) i(vrail) i(vsup)

* Slow ramp: the rail current 2 us after the ramp ends; the start-up time is the last time
* it is 5 % away from that value, counted from the end of the ramp (0 if it was within 5 %
* by then); the overshoot is its largest value after the ramp against that value.
tran 20n 12u
meas tran irail avg i(vrail) from=11.8u to=12u
meas tran isup avg i(vsup) from=11.8u to=12u
meas tran vpb avg v(pb) from=11.8u to=12u
let dev = abs(i(vrail)/irail - 1)
meas tran tin when dev=0.05 cross=last
meas tran imax max i(vrail) from=10u to=12u
* The VDD detector releases ready at 1.55 V at the latest (specification), so the rail
* current when VDD passes 1.55 V is what the first access can get.
meas tran trel when v(vdd)=1.55 rise=1
meas tran irel find i(vrail) at=trel
let release_pct = 100*irel/irail
let start_us = (tin - 10u)*1e6
if start_us lt 0
  let start_us = 0
end
let rail_ua = irail*1e6
let over_pct = 100*(imax/irail - 1)
* standby draw of the bias: supply current less the metered rail
let core_ua = (-isup - irail)*1e6
echo "rail_ua = $&rail_ua"
echo "core_ua = $&core_ua"
echo "pb_v = $&vpb"
echo "start_us = $&start_us"
echo "start_over_pct = $&over_pct"
echo "rail_at_release_pct = $&release_pct"
set rail = "$&irail"

* Fast ramp: the same, counted from the end of a 100 ns ramp, against the rail current
* 10 us after the start, by which time it has settled: fast_against_slow_pct compares
* it with the slow ramp's.
alterparam tramp=100n
reset
tran 1n 10.1u
meas tran irailf avg i(vrail) from=10u to=10.1u
let devf = abs(i(vrail)/irailf - 1)
meas tran tinf when devf=0.05 cross=last
meas tran imaxf max i(vrail) from=100n to=10.1u
let start_fast_us = (tinf - 100n)*1e6
if start_fast_us lt 0
  let start_fast_us = 0
end
let over_fast_pct = 100*(imaxf/irailf - 1)
let fast_pct = 100*(irailf/$rail - 1)
echo "start_fast_us = $&start_fast_us"
echo "start_fast_over_pct = $&over_fast_pct"
echo "fast_against_slow_pct = $&fast_pct"

* Supply dependence: the rail current from 1.62 to 1.98 V at the corner's process and
* temperature, against its value at the corner's own supply.
dc vsup 1.62 1.98 0.18
let i162 = i(vrail)[0]
let i198 = i(vrail)[2]
let supply_pct = 100*(i198 - i162)/$rail
let rail162_ua = i162*1e6
let rail198_ua = i198*1e6
echo "rail162_ua = $&rail162_ua"
echo "rail198_ua = $&rail198_ua"
echo "supply_pct = $&supply_pct"
.endc
.end
