waves: a known ramp and a known branch current written with wrdata
* The test writes level.sp into the run folder with the ramp's top level.
.include $SIGNOFF_DIR/level.sp
vramp ramp 0 pwl(0 0 10n {level} 20n {level})
vsupply supply 0 2
rload supply 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ramp vsupply#branch
tran 0.5n 20n
wrdata waves.data ramp vsupply#branch
.endc
.end
