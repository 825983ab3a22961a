# ROW DRIVER, V_BL GENERATOR AND WRITE DRIVER BENCHES
# Plain runs rewrite the deck's .lib corner, .param vdd and .temp lines and log the CPU time.
DRIVER_CORNERS := tt ss sf ff fs
DRIVER_BENCHES := blk_wldrv blk_wldrv_light blk_wdrv
DRIVER_NETLISTS := $(addprefix build/xschem/,wldrv.spice wlladder.spice wlbias.spice rdinv.spice rdand2.spice rdand2x.spice vblgen.spice wdrv.spice cell4t.spice refcell.spice) spice/rowdec.sp
corner_vdd = $(if $(filter ss sf,$1),1.62,$(if $(filter ff fs,$1),1.98,1.8))
corner_temp = $(if $(filter ss sf,$1),-40,$(if $(filter ff fs,$1),85,25))

.PHONY: drivers wldrv_bench wdrv_bench lone0 rowdec_check rowdec_race drivers-selftest
drivers: wldrv_bench wdrv_bench
wldrv_bench: $(DRIVER_CORNERS:%=build/benches/blk_wldrv_%.log) $(DRIVER_CORNERS:%=build/benches/blk_wldrv_light_%.log)
wdrv_bench: $(DRIVER_CORNERS:%=build/benches/blk_wdrv_%.log)

define driver_run
build/benches/$1_$2.sp: benches/$1.sp
	@mkdir -p build/benches
	sed -e 's/^\(\.lib .*\) tt$$$$/\1 $2/' -e 's/^\.param vdd=1\.8$$$$/.param vdd=$(call corner_vdd,$2)\n.temp $(call corner_temp,$2)/' \
	    -e 's/^\.temp 25$$$$/.temp $(call corner_temp,$2)/' -e 's/^\.csparam drift=0$$$$/.csparam drift=1/' $$< >$$@

build/benches/$1_$2.log: build/benches/$1_$2.sp $$(DRIVER_NETLISTS)
	/usr/bin/time -f 'cpu_s = %U' ngspice -b $$< >$$@ 2>&1 || { tail -20 $$@; exit 1; }
	@! grep -qiE '^error|no such vector|invalid' $$@ || { grep -iE '^error|no such vector|invalid' $$@; exit 1; }
	@grep -E '^[a-z0-9_]+ = ' $$@
endef
$(foreach bench,$(DRIVER_BENCHES) rowdec_race,$(foreach corner,$(DRIVER_CORNERS),$(eval $(call driver_run,$(bench),$(corner)))))

# ADDRESS AGAINST ENABLE RACE
rowdec_race: $(DRIVER_CORNERS:%=build/benches/rowdec_race_%.log)

# LONE-0 DISTURB CROSSINGS
lone0: build/lone0.txt
build/lone0.txt: benches/lone0.sp $(DRIVER_NETLISTS)
	@mkdir -p build
	/usr/bin/time -f 'cpu_s = %U' ngspice -b $< >build/lone0.log 2>&1
	@! grep -qiE '^error|no such vector|invalid' build/lone0.log || { grep -iE '^error|no such vector|invalid' build/lone0.log; exit 1; }
	grep -E '^[a-z0-9_]+ = ' build/lone0.log >$@
	@cat $@

rowdec_check: build/xschem/wldrv.spice build/xschem/wlladder.spice build/xschem/wlbias.spice spice/rowdec.sp
	@mkdir -p build
	/usr/bin/time -f 'cpu_s = %U' ngspice -b benches/rowdec_check.sp >build/rowdec_check.log 2>&1
	@! grep -qiE '^error|no such vector|invalid' build/rowdec_check.log || { grep -iE '^error|no such vector|invalid' build/rowdec_check.log; exit 1; }
	@grep -E '^[a-z0-9_]+ = ' build/rowdec_check.log

spice/rowdec.sp: scripts/mkrowdec.py
	python3 $< $@

drivers-selftest:
	python3 tests/drivers/test_rowdec.py
