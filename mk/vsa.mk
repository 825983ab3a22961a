# VOLTAGE SENSE AMPLIFIER BENCH
# Plain runs rewrite the deck's .lib corner, supply, temperature and the CSA levels of the
# corner: the precharge level and the common-mode range at the strobe, taken from the
# sense bench at tt, ss and ff (sf and fs take the range of the corner at their supply).
VSA_CORNERS := tt ss sf ff fs
vsa_vdd = $(if $(filter ss sf,$1),1.62,$(if $(filter ff fs,$1),1.98,1.8))
vsa_temp = $(if $(filter ss sf,$1),-40,$(if $(filter ff fs,$1),85,25))
vsa_levels = $(if $(filter ss sf,$1),vpre=1.01 cmlo=0.6 cmhi=1.5,$(if $(filter ff fs,$1),vpre=1.45 cmlo=0.4 cmhi=1.45,vpre=1.33 cmlo=0.4 cmhi=1.4))

.PHONY: vsa_bench
vsa_bench: $(VSA_CORNERS:%=build/benches/blk_vsa_%.log)

define vsa_run
build/benches/blk_vsa_$1.sp: benches/blk_vsa.sp
	@mkdir -p build/benches
	sed -e 's/^\(\.lib .*\) tt$$$$/\1 $1/' -e 's/^\.param vdd=1\.8$$$$/.param vdd=$(call vsa_vdd,$1)/' \
	    -e 's/^\.temp 25$$$$/.temp $(call vsa_temp,$1)/' -e 's/^\.param vpre=.*$$$$/.param $(call vsa_levels,$1)/' $$< >$$@

build/benches/blk_vsa_$1.log: build/benches/blk_vsa_$1.sp build/xschem/vsa.spice
	/usr/bin/time -f 'cpu_s = %U' ngspice -b $$< >$$@ 2>&1 || { tail -20 $$@; exit 1; }
	@! grep -qiE '^error|no such vector|invalid' $$@ || { grep -iE '^error|no such vector|invalid' $$@; exit 1; }
	@grep -E '^[a-z0-9_]+ = ' $$@
endef
$(foreach corner,$(VSA_CORNERS),$(eval $(call vsa_run,$(corner))))
