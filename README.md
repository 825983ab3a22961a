# citram4

citram4 is a 256-bit SRAM macro, 16 words of 16 bits, on SKY130. It is the scratch and retention RAM of a low-power microcontroller, supplied from 1.62 to 1.98 V over -40 to 85 C. It is built on the source-controlled 4T cell of Chung and Kim ("Small-Swing Low-Power SRAM Based on Source-Controlled 4T Memory Cell", Journal of the Institute of Electronics Engineers of Korea, 2010, section II). The cell is two cross-coupled inverters with no access devices. The PMOS sources sit on the bit lines and the NMOS sources on two word lines, so every access moves sources, never gates. A read raises WL_RW to a trimmed V_WL between the NMOS threshold and the trip point and senses the cell current against a reference cell. A write lowers one bit line to a trimmed V_BL and pulses WL_RW, then WL_W.

This is the first cut: every block is on transistors, the sequencer runs co-simulated, and nothing is drawn yet.

```
             trim_wl[2:0]            trim_bl[2:0]
                  |                       |
 addr[3:0] -> row decoder + V_WL      V_BL generator --------------+
 wl_rw_en     dividers (33 drivers)        |                       |
 wl_w_en  --> WL_RW[15:0], WL_W[15:0], REF |                       |
 ref_en            |                       v                       v
                   |   +------ column slice x16 -----------+  write driver x16
                   +-->| 16 cells, reference cell, dummy   |<- din[i], write_en
 VDD detector -------->| REFSET (power-on and ref_preset)  |
   ready <--           | bit-line bias and strobe delay    |
                       | CSA (sense_en, REF) -> VSA -------+-> dout[i]
                       +-----------------------------------+
 200 MHz clk -> citram4_seq (SystemVerilog) -> addr, din, phase enables
```

## Results

Every transistor figure is from the schematic with estimated wire loads; nothing is extracted. Each figure names the run that made it. `signoff run` is the whole sign-off; `signoff sim CONFIG BENCH --corner C` is one bench at one corner.

RESULTS_TABLE

CPU time of each bench run, one ngspice thread:

CPU_TABLE

What is not met or not built is listed, with its best figure and reason, in `signoff/pending`, which CI prints.

## Running it

The project needs the `signoff` command (the project's tested sign-off tool, installed on these machines), ngspice with d_cosim and Icarus, xschem, Icarus Verilog, Yosys, OpenROAD with the flow scripts, and the SKY130 kit under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the pending list, and is not a sign-off.

On a fresh machine:

```
make march    # the main job: checkerboard and its inverse at 25 MHz, tt, sequencer co-simulated
make test     # the project's own tests; .ci/run calls this
```

`make signoff` runs `signoff run signoff/citram4.toml` whole. `.ci/run` installs the Debian packages it uses, builds everything from source, runs `make test`'s script, runs `signoff run` on each configuration and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: `NAME.dev` device tables and the `NAME.sch` schematics that `scripts/mksch.py` types out from them |
| spice/ | levels above the leaves: `slice.sp` and `citram4.sp` typed out by `scripts/mknet.py`, `rowdec.sp` by `scripts/mkrowdec.py` |
| rtl/ | `citram4_seq.sv` and its d_cosim wrapper |
| benches/ | ngspice decks of the block benches, the cell bench, the power-on bench, the cosim demo, and the march program |
| scripts/ | the schematic and netlist generators, and `citram4_bench.py`, which runs the trim search and the macro benches |
| signoff/ | `citram4.toml`, the locked `citram4.limits.toml`, and `pending` |
| flow/seq/ | the sequencer's stock OpenROAD flow |
| tests/ | the project's tests; `tests/faults` holds the planted faults |
| doc/ | `cell.md`, `datasheet.md`, `design_review.rst`, `failures.md` |
