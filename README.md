# citram4

citram4 is a 256-bit SRAM macro, 16 words of 16 bits, on SKY130. It is the scratch and retention RAM of a low-power microcontroller, supplied from 1.62 to 1.98 V over -40 to 85 C. It is built on the source-controlled 4T cell of Chung and Kim ("Small-Swing Low-Power SRAM Based on Source-Controlled 4T Memory Cell", Journal of the Institute of Electronics Engineers of Korea, 2010, section II). The cell is two cross-coupled inverters with no access devices. The PMOS sources sit on the bit lines and the NMOS sources on two word lines, so every access moves sources, never gates. A read raises WL_RW to a trimmed V_WL between the NMOS threshold and the trip point and senses the cell current against a reference cell. A write lowers one bit line to a trimmed V_BL and pulses WL_RW, then WL_W.

Every block is on transistors, the sequencer runs co-simulated, and nothing is drawn yet. This second cut rebuilds the read path around held bit lines.

## Design

- **Cell.** The NMOS are 0.84/0.5 um and the PMOS 0.42/0.15 um. L = 0.5 um puts the NMOS in the kit's reverse short-channel dip, which keeps the cell writable at ss, -40 C (doc/cell.md). A write lowers the bit line by 0.35 V (V_BL code 3).
- **Reference.** The reference cell's current path is two parallel branches of two cell-sized devices in series, so its current is about a cell's with half the mismatch. Its other inverter, which only passes REF to the gates, is a single pair, which keeps the kick of each REF edge about a quarter of the first cut's. A preset NMOS on RNB sets it while REFSET is high.
- **Bit-line feed.** Each line is held by a flipped follower. A PMOS sensing device has its source on the line and a standing sink on its drain, and that node drives the gate of a PMOS feed from VDDA. The feed works in triode 40 to 70 mV below VDDA and carries the cell current, because nothing else takes it while sensing. A replica of the sensing device at twice its current density sets the sensing level, the same for both lines. The sink gates sit on a replica line at the read code, driven for the whole of sense_en, so the standing current follows the die. Standby holders keep the lines at VDDA between reads and through the word-line and REF rise.
- **CSA.** Copies of the two feed currents drive CSO and CSOB. Each node gets its own line's copy and loses the other's through an NMOS mirror, so only the difference is integrated. Both nodes start from NMOS followers at about VDD - Vtn, where the copies and mirrors are saturated.
- **Read timing.** One block for the macro (rdctl) derives everything from sense_en and sae through inverter delays: a start pulse that pulls the feed gates down (0.8 ns at tt), the holder release (1.2 ns), the CSA release (2.3 ns) and the strobe, about 1.4 ns after sae, so the integration spans both word-line edges. The CSA is never released from REF.
- **VSA.** A latch on CSO and CSOB with a PMOS and an NMOS cross-coupled pair resolves the differential at any common mode. A NAND hold latch, opened only while the strobe is high, drives dout.
- **Row driver.** A static NAND drives a PMOS pull-up against an NMOS diode and three binary NMOS trim segments, with a boost for the rise into 16 cells. An 80 um NMOS holds a deselected line. The trim is decoded once in the row decoder for all 33 drivers.
- **Write driver.** Each line to be lowered gets a PMOS follower, whose gate bias comes from the V_BL generator's replica. The initial discharge therefore ends on the line's own voltage.
- **VDD detector.** An NMOS divider and detector hold REFSET at VDD until the supply passes about 1.2 V. A 48 um pull-down then holds REFSET low, and ref_preset raises it again.

```
             trim_wl[2:0]            trim_bl[2:0]
                  |                       |
 addr[3:0] -> row decoder + V_WL      V_BL generator --------------+
 wl_rw_en     dividers (33 drivers)        |                       |
 wl_w_en  --> WL_RW[15:0], WL_W[15:0], REF |                       |
 ref_en            |                       v                       v
                   |   +------ column slice x16 -----------+  write driver x16
                   +-->| 16 cells, reference cell          |<- din[i], write_en
 VDD detector -------->| REFSET (power-on and ref_preset)  |
   ready <--           | bit-line feeds and holders        |
 read bias and timing->| CSA -> VSA -----------------------+-> dout[i]
 (sense_en, sae)       +-----------------------------------+
 200 MHz clk -> citram4_seq (SystemVerilog) -> addr, din, phase enables
```

Leaf schematics of the read path and the line drivers are drawn by hand in xschem (doc/schematics/). The cell, reference cell, write path, detector and gates are still typed out from device tables by scripts/mksch.py.

## Results

Every transistor figure is from the schematic with estimated wire loads; nothing is extracted. Each figure names the run that made it. `signoff run` is the whole sign-off; `signoff sim CONFIG BENCH --corner C` is one bench at one corner.

| row | figure | limit | result | corner | source | run |
|---|---|---|---|---|---|---|
| function_typical | march.errors | 0 bits | 43 at code 0, not met (0 at code 1, the adjacent run) | tt | schematic | clean-clone `.ci/run` of commit 9e5ef2d; `signoff sim signoff/citram4.toml march --corner tt` |
| function | march.errors | 0 bits | tt 43, ss 304, ff 256, fs 336 (code 0 each), sf 242 (fallback code 5), not met | every corner | schematic | clean-clone `.ci/run` of commit 9e5ef2d |
| trim_adjacent | adjacent.errors | 0 bits | tt 0, ff 0, ss 284, fs 178 (code 1 each), sf 219 (code 4), not met | every corner | schematic | clean-clone `.ci/run` of commit 9e5ef2d |
| access_time | access.read_ns | 15 ns | a dout bit never switched (-40 C: fifth read, 85 C: fourth), so nothing was measured; not met | ss | schematic | clean-clone `.ci/run` of commit 9e5ef2d |
| read_power | power.read_uw | 300 uW | 297.24 at code 0, met | tt | schematic | clean-clone `.ci/run` of commit 9e5ef2d; `signoff sim signoff/citram4.toml power --corner tt` |
| standby_leakage | leakage.array_ua | 5 uA | 1.5688, met | ff | schematic | `signoff sim signoff/citram4.toml leakage --corner ff` on commit 536c375 (in the clean-clone run of 9e5ef2d its program failed to build, doc/failures.md) |
| sense_differential | sense.diff_mv | 60 mV | 30 samples from -144.4 to 116.4, 7 at 60 or more, 8 with a wrong read; nominal 64.2 (data 0) and 23.9 (data 1), all at code 0; not met | tt | schematic | clean-clone `.ci/run` of commit 9e5ef2d; nominal: `signoff sim signoff/citram4.toml sense --corner tt --samples 0` |
| refset_release | por.release_v | 0.9 to 1.55 V | tt 1.244, ss 1.430, sf 1.291, ff 1.060, fs 1.233, met | every corner | schematic | `signoff sim signoff/citram4.toml por --corner C` |
| reference_preset | por.preset_failures | 0 cells | 0 at every corner, met | every corner | schematic | the same runs |
| sequencer_reset | sequencer_reset.unknown_outputs | 0 bits | 0, met | none | RTL in Icarus | `make test` |
| sequencer_routed and slacks | sequencer_flow | 0 markers, slack 0 ns or more | 0 markers; setup slow 0.36, hold slow 0.65, setup fast 3.10, hold fast 0.21 ns, met | flow corners | stock flow | `signoff sim signoff/citram4.toml sequencer_flow` |
| sequencer_bench, model_window, model_agreement, stretch_50mhz | | | not built | | | signoff/pending |
| window_error_budget (project row, review R1 and R3) | cell.window_mv | at least 220 mV | tt 290, ss 100, sf 70, ff 150, fs 160, not met but at tt | every corner | schematic | `signoff sim signoff/citram4.toml cell --corner C` |
| trim_window_budget (project row, review R3) | march.trim_window_codes | at least 6 codes | tt 2, ff 2, fs 2, ss 1, sf 0, not met | every corner | schematic | clean-clone `.ci/run` of commit 9e5ef2d |

Design figures behind these rows:

| figure | value | source | run |
|---|---|---|---|
| cell window, write limit to disturb limit | tt 290 mV, ss 100, sf 70, ff 150, fs 160 | schematic | `signoff sim signoff/citram4.toml cell --corner C` (doc/cell.md) |
| trim search, passing V_WL codes at 25 C | tt, ff and fs 0 and 1, ss 0, sf none | schematic | the trim searches inside the marches of the clean-clone `.ci/run` of commit 9e5ef2d |
| V_WL codes 0 to 7, tt | 0.73 to 0.97 V, 35 mV steps, t95 0.87 ns, overshoot up to 96 mV | schematic | `make wldrv_bench` |
| WL_W pull-down with 16 x 10 uA, ff | 2.7 mV | schematic | `make wldrv_bench` |
| bit-line drop while sensing, tt, code 0 | 144 mV | schematic | `signoff sim signoff/citram4.toml sense --corner tt --samples 0` |
| sense differential, nominal, tt, codes 0, 1 and 2 | data 0: 64, 130 and 138 mV; data 1: 24, 66 and 84 mV | schematic | the sense deck of that run in plain ngspice at each code |
| lone 0 in a column of 1s and the reverse, ff, 85 C, 1.62 and 1.98 V, V_BL codes 4 and 7 | kept at all 8 crossings | schematic | `make lone0` |
| reference cell knocked over, read after one read cycle, tt, code 1 | 0 failures | schematic | `make represet` |

![cell window and row-driver codes](doc/window.png)

The plot (`make plots`) sets the cell's static write-to-disturb window from the cell bench against the row driver's eight codes at each corner. During a read the bit line sits about 160 mV below VDDA, which lowers the disturb limit by roughly 60 mV. The trim search measures that in the slice.

CPU time of each bench run, one ngspice thread:

| bench run | CPU time | how it was run |
|---|---|---|
| cell bench, one corner | about 6 s | `signoff sim signoff/citram4.toml cell --corner C` |
| por, one corner | about 15 s | `signoff sim signoff/citram4.toml por --corner C` |
| trim search on one slice, 50 ps step | 7 to 8 min for 8 codes with six runs at once; 2.6 min for codes 0 to 2 (tt, where the search now stops) with four | inside every bench that needs a code; plain ngspice on the trim deck |
| march or adjacent, 64 accesses | 33 to 35 min after the trim search, with five to six runs at once; 12 min budgeted | `signoff sim ... march --corner tt` and `adjacent --corner tt` |
| the first 400 ns of the march at tt, transient iterations | 15,135 with the analog clock into Icarus, 10,779 with the digital clock into Verilator (both with device bypass) | plain ngspice on the march deck |
| power, 8 accesses | 5.6 min after its trim search | `signoff sim ... power --corner tt`, six runs at once |
| leakage | 3.6 min | `signoff sim ... leakage --corner ff`, four runs at once, before the latest changes |
| sense, one sample | 0.7 min after its trim search | `signoff sim ... sense --corner tt --samples 0`, six runs at once |
| sequencer flow | about 90 s | `signoff sim signoff/citram4.toml sequencer_flow` |

The whole sign-off runs 14 whole-macro runs, 43 trim searches and 30 sense samples. A macro run holds 3.4 GB, so six run at once on this 8-core, 23 GB machine, and the ten marches and adjacent runs make two waves. Three changes cut the run: the sequencer's clock is a digital source into a Verilated sequencer (29% fewer transient iterations), ngspice's device bypass is on (about 15% less time), and the trim search stops at the first failing code above its window. The clean-clone `.ci/run` of commit 9e5ef2d took about 92 minutes on this machine (started 19:38, its last macro run ended at 21:05), against the 30 minutes aimed at (design review B4) and the 120 allowed. Its marches took 33 to 40 minutes each; signoff starts the benches in the order of the limits' rows, so two marches waited a wave for memory and the sense samples ran after the macro runs.

What is not met or not built is listed, with its best figure and reason, in `signoff/pending`, which CI prints.

## Running it

The project needs the `signoff` command (the project's tested sign-off tool, installed on these machines), ngspice with d_cosim, Verilator and g++ (the benches Verilate the sequencer into a d_cosim library), xschem, Icarus Verilog, Yosys, OpenROAD with the flow scripts, and the SKY130 kit under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the pending list, and is not a sign-off.

On a fresh machine:

```
make march    # the main job: checkerboard and its inverse at 25 MHz, tt, sequencer co-simulated
make test     # the project's own tests; .ci/run calls this
```

`make signoff` runs `signoff run signoff/citram4.toml` whole. `.ci/run` installs the Debian packages it uses, builds everything from source, runs `make test`, runs `signoff run` on each configuration and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: hand-drawn schematics of the read path and line drivers (blbias, csa, vsa, rdbias, rdctl, wldrv, refdrv), and `NAME.dev` device tables with the `NAME.sch` that `scripts/mksch.py` types out from them for the rest |
| spice/ | levels above the leaves: `slice.sp` and `citram4.sp` typed out by `scripts/mknet.py`, `rowdec.sp` by `scripts/mkrowdec.py`, and the hand-written `readbias.sp` |
| rtl/ | `citram4_seq.sv` and its d_cosim wrapper |
| benches/ | plain ngspice decks: the whole-macro benches (march, access, power, leakage), the cell, power-on, read-loop and row-driver benches, the block benches, the cosim demo, and the march program |
| scripts/ | the schematic and netlist generators, `citram4_bench.py` (trim search, sense deck, program build and runs), `measure.py` (every figure computed outside ngspice) and `count_devices.py` |
| signoff/ | `citram4.toml`, the locked `citram4.limits.toml` and `slice.limits.toml`, and `pending` |
| flow/seq/ | the sequencer's stock OpenROAD flow |
| tests/ | the project's tests; `tests/faults` holds the planted faults and `tests/cases` the synthetic inputs of the measurement tests |
| doc/ | `cell.md`, `datasheet.md`, `design_review.rst`, `failures.md`, the schematic plots |
