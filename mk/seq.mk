# SEQUENCER
SEQ_RTL := rtl/citram4_seq.sv
SEQ_VVP := build/seq/citram4_seq_cosim.vvp

.PHONY: seq-rtl seq-reset seq-bench seq-flow seq-selftest cosim-demo

seq-rtl: $(SEQ_VVP)

# The wrapper is compiled first so that its timescale covers the sequencer.
$(SEQ_VVP): rtl/citram4_seq_cosim.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	verilator --lint-only -Wall --top-module citram4_seq_cosim $^
	iverilog -g2012 -o $@ $^

seq-reset:
	@mkdir -p build/seq
	tests/seq/simulate.sh reset >build/seq/reset.out || { cat build/seq/reset.out; exit 1; }
	@grep -E '^unknown_outputs = ' build/seq/reset.out
	@grep -qx 'unknown_outputs = 0' build/seq/reset.out

seq-bench:
	@mkdir -p build/seq
	tests/seq/simulate.sh phase >build/seq/phase.out || { cat build/seq/phase.out; exit 1; }
	@grep -E '^failures = ' build/seq/phase.out
	@grep -qx 'failures = 0' build/seq/phase.out || { echo 'phase bench: checks failed'; exit 1; }

seq-flow:
	@mkdir -p build/seq
	flow/seq/run_flow.sh >build/seq/flow.out
	@cat build/seq/flow.out
	@test "$$(grep -c ' = ' build/seq/flow.out)" = 5

seq-selftest:
	tests/seq/test_benches.sh
	python3 tests/seq/test_figures.py

# Run from the project root, where the deck finds the compiled sequencer.
cosim-demo: $(SEQ_VVP)
	ngspice -b benches/cosim_demo.sp >build/seq/cosim_demo.log 2>&1 || { tail -n 30 build/seq/cosim_demo.log; exit 1; }
	@grep -E '^[a-z_0-9]+ = ' build/seq/cosim_demo.log
	@grep -qx 'phase_errors = 0' build/seq/cosim_demo.log
