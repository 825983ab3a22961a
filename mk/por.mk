# VDD DETECTOR AND POWER-ON BENCHES
# Plain runs set the deck's .lib corner, supply and temperature, and log the CPU time.
# make por-bench | vddet-bench | por-fault
POR_POINTS := tt:1.8:25 ss:1.62:-40 ss:1.62:85 ff:1.98:85 ff:1.98:-40 sf:1.62:-40 fs:1.98:85
POR_NETLISTS := build/xschem/vddet.spice build/xschem/refcell.spice
por_word = $(word $2,$(subst :, ,$1))
por_tag = $(call por_word,$1,1)_$(subst -,m,$(call por_word,$1,3))

.PHONY: por-bench vddet-bench por-fault vddet-netlist
vddet-netlist: build/xschem/vddet.spice
por-bench: $(foreach point,$(POR_POINTS),build/por/por_$(call por_tag,$(point)).log)
vddet-bench: $(foreach point,$(POR_POINTS),build/por/blk_vddet_$(call por_tag,$(point)).log)

define por_run
build/por/$1_$(call por_tag,$2).sp: benches/$1.sp
	@mkdir -p build/por
	sed -e 's/^\(\.lib .*\) tt$$$$/\1 $(call por_word,$2,1)/' \
	    -e 's/^\.param vdd=1\.8$$$$/.param vdd=$(call por_word,$2,2)\n.temp $(call por_word,$2,3)/' $$< >$$@

build/por/$1_$(call por_tag,$2).log: build/por/$1_$(call por_tag,$2).sp $(POR_NETLISTS)
	/usr/bin/time -f 'cpu_s = %U' ngspice -b $$< >$$@ 2>&1 || { tail -20 $$@; exit 1; }
	@! grep -qE '^error' $$@ || { grep -E '^error' $$@; exit 1; }
	@echo "$2: $$$$(grep -E '^[a-z0-9_]+ = ' $$@ | tr '\n' ' ')"
endef
$(foreach bench,por blk_vddet,$(foreach point,$(POR_POINTS),$(eval $(call por_run,$(bench),$(point)))))

# PLANTED FAULT
# The patch goes onto copies of the detector's table and schematic, never onto the tree.
POR_FAULT_DIR := build/por_fault
por-fault: $(POR_NETLISTS)
	rm -rf $(POR_FAULT_DIR) && mkdir -p $(POR_FAULT_DIR)/xschem $(POR_FAULT_DIR)/build/xschem $(HOME)/.xschem
	cp xschem/vddet.dev xschem/vddet.sch $(POR_FAULT_DIR)/xschem/
	cd $(POR_FAULT_DIR) && patch -p1 <$(CURDIR)/tests/faults/vddet_length.patch
	cd $(POR_FAULT_DIR) && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem xschem/vddet.sch >build/xschem/vddet.log 2>&1
	test -s $(POR_FAULT_DIR)/build/xschem/vddet.spice
	@for point in $(POR_POINTS); do \
	  set -- $$(echo $$point | tr ':' ' '); \
	  sed -e "s/^\(\.lib .*\) tt$$/\1 $$1/" -e "s/^\.param vdd=1\.8$$/.param vdd=$$2\n.temp $$3/" \
	      -e "s#^\.include build/xschem/vddet.spice#.include $(POR_FAULT_DIR)/build/xschem/vddet.spice#" \
	      benches/por.sp >$(POR_FAULT_DIR)/por_$$1_$$3.sp; \
	  ngspice -b $(POR_FAULT_DIR)/por_$$1_$$3.sp >$(POR_FAULT_DIR)/por_$$1_$$3.log 2>&1; \
	  echo "$$point: $$(grep -E '^([a-z0-9_]+ = |error)' $(POR_FAULT_DIR)/por_$$1_$$3.log | tr '\n' ' ')"; \
	done
