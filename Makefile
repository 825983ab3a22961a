PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
export PDK_ROOT

LEAVES := cell4t refcell blbias csa vsa wdrv vblgen wldrv wlladder wlbias refdrv vddet and2 rdbias rdctl rdinv rdand2 rdand2x
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists clean
all: netlists seq-rtl

netlists: $(NETLISTS)

# XSCHEM LEAF CELLS
# The .sch files are typed out from their device tables and committed beside them.
xschem/%.sch: xschem/%.dev scripts/mksch.py
	python3 scripts/mksch.py $< $@

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

-include mk/*.mk

clean:
	rm -rf build

# PROJECT TESTS AND THE MAIN JOB
.PHONY: test march signoff
test: netlists seq-rtl
	scripts/run_tests.sh

march: netlists seq-rtl
	signoff sim signoff/citram4.toml march --corner tt

signoff: netlists seq-rtl
	signoff run signoff/citram4.toml

# REFERENCE RE-PRESET (design review L2), plain ngspice at one corner and V_WL code
REPRESET_CORNER ?= tt
REPRESET_CODE ?= 1
.PHONY: represet
represet: netlists
	python3 scripts/citram4_bench.py represet --corner $(REPRESET_CORNER) --code $(REPRESET_CODE) | tee build/represet_$(REPRESET_CORNER).txt

# PLOT OF THE CELL WINDOW AGAINST THE ROW-DRIVER CODES
# The cell bench runs once at each corner through signoff; its run logs and the
# row-driver bench logs feed the plot.
.PHONY: plots
plots: netlists wldrv_bench
	@mkdir -p build/cell_logs
	for corner in tt ss sf ff fs; do \
	    signoff sim signoff/citram4.toml cell --corner $$corner >/dev/null && \
	    cp build/signoff/citram4.sim.cell/spec/cell/$$corner/run.log build/cell_logs/$$corner.log || exit 1; \
	done
	python3 scripts/plot_window.py "build/cell_logs/{corner}.log" "build/benches/blk_wldrv_{corner}.log" doc/window.png

# PLOTS OF THE HAND-DRAWN LEAVES
DRAWN := blbias csa vsa rdbias rdctl wldrv wlladder refdrv rdinv rdand2 rdand2x wlbias
.PHONY: schematic_plots
schematic_plots: $(DRAWN:%=doc/schematics/%.png)

doc/schematics/%.png: xschem/%.sch scripts/plot_schematic.py
	@mkdir -p $(HOME)/.xschem
	python3 scripts/plot_schematic.py $< $@

# KIT DEVICES OF THE MACRO
.PHONY: devices
devices: netlists
	python3 scripts/count_devices.py citram4 build/xschem/*.spice spice/*.sp
