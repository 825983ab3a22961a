# citram4

citram4 is a 256-bit SRAM macro, 16 words of 16 bits, on SKY130. It is the scratch and retention RAM of a low-power microcontroller, supplied from 1.62 to 1.98 V over -40 to 85 C. It is built on the source-controlled 4T cell of Chung and Kim ("Small-Swing Low-Power SRAM Based on Source-Controlled 4T Memory Cell", Journal of the Institute of Electronics Engineers of Korea, 2010, section II). The cell is two cross-coupled inverters with no access devices. The PMOS sources sit on the bit lines and the NMOS sources on two word lines, so every access moves sources, never gates. A read raises WL_RW to a trimmed V_WL between the NMOS threshold and the trip point and senses the cell current against a reference cell. A write lowers one bit line to a trimmed V_BL and pulses WL_RW, then WL_W.

Every block is on transistors, the sequencer runs co-simulated, and nothing is drawn yet. This second cut rebuilds the read path around held bit lines.

## Design

- **Cell.** The NMOS are 0.84/0.5 um and the PMOS 0.42/0.15 um. L = 0.5 um puts the NMOS in the kit's reverse short-channel dip, which keeps the cell writable at ss, -40 C (doc/cell.md). A write lowers the bit line to V_BL; at the design code 3 the generator lowers it by 375 mV at tt and 283 to 455 mV over the corners (`make wdrv_bench`, doc/cell.md).
- **Reference.** The reference cell's current path is two parallel branches of two cell-sized devices in series, so its current is about a cell's with half the mismatch. Its other inverter, which only passes REF to the gates, is a single pair, which keeps the kick of each REF edge about a quarter of the first cut's. A preset NMOS on RNB sets it while REFSET is high.
- **Bit-line feed.** Each line is held by a flipped follower. A PMOS sensing device has its source on the line and a standing sink on its drain, and that node drives the gate of a PMOS feed from VDDA. The feed works in triode 40 to 70 mV below VDDA and carries the cell current, because nothing else takes it while sensing. A replica of the sensing device at twice its current density sets the sensing level, the same for both lines. The sink gates sit on a replica line (SBN) at the read code, driven for the whole of sense_en by a copy of the row driver with a ladder of its own (refdrv), so the standing current follows the die. Standby holders keep the lines at VDDA between reads and through the word-line and REF rise.
- **CSA.** Copies of the two feed currents drive CSO and CSOB. Each node gets its own line's copy and loses the other's through an NMOS mirror, so only the difference is integrated. Both nodes start from NMOS followers at about VDD - Vtn, where the copies and mirrors are saturated.
- **Read timing.** One block for the macro (rdctl) derives everything from sense_en and sae through inverter delays: a start pulse that pulls the feed gates down (0.8 ns at tt), the holder release (1.2 ns), the CSA release (2.3 ns) and the strobe, about 1.4 ns after sae, so the integration spans both word-line edges. The CSA is never released from REF.
- **VSA.** A latch on CSO and CSOB with a PMOS and an NMOS cross-coupled pair resolves the differential at any common mode. A NAND hold latch, opened only while the strobe is high, drives dout. A 16-device VSA passed its block bench but read every 1 as 0 in the march at ff and fs, so the 28-device one stays (doc/failures.md).
- **Row driver.** A static NAND switches a PMOS from the phase's rail onto the line, against an NMOS diode over a ladder of three binary NMOS trim segments, with a boost for the rise into 16 cells. An 80 um NMOS holds a deselected line. Only one line of a phase is up at a time, so the 16 WL_RW drivers share one ladder and one rail, and the 16 WL_W drivers another; REF has its own. The rail's current source sits in the ladder and takes its gate from the bias, so the divider current, and with it V_WL, no longer follows VDD. The trim is decoded once. Both row enables pass two inverters before the ready gate, so they arrive a gate after the address that changes on the same clock edge.
- **Row-driver bias.** A self-biased current reference (wlbias: two NMOS in weak inversion, a long NMOS resistor with its gate two diode drops above VSS, a PMOS mirror, a start-up inverter and 1 pF on its output) sets the gate PB of the three ladders' current sources and of the replica driver's. It is the macro's second self-biased block after the VDD detector, with its own start-up and supply bench (blk_wlbias). It draws 1.3 to 1.7 uA from VDD in standby, nothing from VDDA.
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

Leaf schematics of the read path, the line drivers, the ladder and the row decoder's gates are drawn by hand in xschem (plots in doc/schematics/, typed out by `make schematic_plots`). The cell, reference cell, write path, detector and write gate are still typed out from device tables by scripts/mksch.py.

## Results

Every transistor figure is from the schematic with estimated wire loads; nothing is extracted. Each figure names the run that made it. "CI" is the clean-clone `.ci/run` of commit 3b89323, read from its bench logs: tests 10 passed, 0 failed, but the run did not pass. Each sense sample at sf was stopped at the bench's 30-minute limit inside its nominal trim search, and the run was heading past 120 minutes (signoff/pending, march-cpu). Rows marked "CI 0e7182d" are from the clean-clone run of commit 0e7182d (tests 10 passed, SIGNOFF OPEN, 65 minutes; commit 8051158 gave the same figures in 72); the cell and row-driver benches behind them have not changed since. Since that run the replica driver and the standing sinks have changed, every deck runs with device bypass off, and the macro decks step at most 0.2 ns (doc/failures.md). `signoff sim CONFIG BENCH --corner C` runs one bench at one corner.

| row | figure | limit | result | corner | source | run |
|---|---|---|---|---|---|---|
| function_typical | march.errors | 0 bits | 0 at code 3, met for the nominal die at 1.8 V and 25 C | tt | schematic | CI |
| function | march.errors | 0 bits | tt 0 (code 3) for the nominal die at 1.8 V and 25 C, but a typical die fails reads of 0 at 1.62 V and -40 C and with mismatch single columns read 0 as 1 (below); ff 232 (code 4), ss 256 (code 3), sf 256 (code 3), fs 475 (code 3), not met | every corner | schematic | CI |
| trim_adjacent | adjacent.errors | 0 bits | tt 0 (code 4) for the nominal die at 1.8 V and 25 C, fs 0 (code 4), ff 0 (code 5), ss 256 (code 2), sf 256 (code 2); met at tt, ff and fs, not met; a typical die fails as in function | every corner | schematic | CI |
| access_time | access.read_ns | 15 ns | no time: reads of 0 fail at ss, not met | ss | schematic | CI |
| read_power | power.read_uw | 300 uW | 338.04 (133.06 uA on VDD, 54.74 uA on VDDA), not met | tt | schematic | CI |
| standby_leakage | leakage.array_ua | 5 uA | 1.0029, met | ff | schematic | CI |
| sense_differential | sense.diff_mv | 60 mV | ss -701.8 to +356.6 (5 of 30 at 60 mV or more); sf no figure (samples stopped at the bench's time limit), not met | ss, sf | schematic | CI |
| refset_release | por.release_v | 0.9 to 1.55 V | 1.061 to 1.4295, met | every corner | schematic | `signoff sim signoff/citram4.toml por` |
| reference_preset | por.preset_failures | 0 cells | 0, met | every corner | schematic | `signoff sim signoff/citram4.toml por` |
| sequencer_reset | sequencer_reset.unknown_outputs | 0 bits | 0, met | none | RTL in Icarus | CI 0e7182d |
| sequencer_routed and slacks | sequencer_flow | 0 markers, slack 0 ns or more | 0 markers; setup slow 0.3606, hold slow 0.6537, setup fast 3.1023, hold fast 0.2081 ns, met | flow corners | stock flow | CI 0e7182d |
| sequencer_bench, model_window, model_agreement, stretch_50mhz | | | not built | | | signoff/pending |
| window_error_budget (project, R1 and R3) | cell.window_mv | 220 mV | tt 200, ss 100, sf 70, ff 130, fs 150, not met | every corner | schematic | CI 0e7182d (doc/cell.md) |
| trim_window_budget (project, R3) | march.trim_window_codes | 6 codes | tt 8, ss 0, sf 0, fs 8, ff 6, not met | every corner | schematic | CI |
| read_loop_phase_margin (F1) | fvf_loop.phase_margin_deg | 45 deg | 66.8 (ff) to 116.1 (ss), met | every corner | schematic | `signoff sim signoff/citram4.toml fvf_loop` |
| sense_typical (project) | sense.diff_mv | 200 mV | 391.25 (data 1; data 0 402.99), met | tt | schematic | `signoff sim signoff/citram4.toml sense --corner tt --samples 0` |
| sense_balance_typical (project, F3) | sense.balance_pct | 20 % | 2.91, met | tt | schematic | `signoff sim signoff/citram4.toml sense --corner tt --samples 0` |
| sense_line_split_typical (project, P1) | sense.line_split_mv | 5 mV | 12.36, not met | tt | schematic | `signoff sim signoff/citram4.toml sense --corner tt --samples 0` |
| sense_charge_share_typical (project, F1) | sense.charge_share_pct | 80 % | 97.24, met | tt | schematic | `signoff sim signoff/citram4.toml sense --corner tt --samples 0` |
| ref_tracking_slow (project, F4) | sense.ref_lag_mv | 10 mV | 95.19, not met | ss | schematic | `signoff sim signoff/citram4.toml sense --corner ss --samples 0` |
| row_driver_overshoot (project, F6) | wldrv.overshoot_worst_mv | 20 mV | 7.2 (sf) to 88.5 (ff), not met | every corner | schematic | CI 0e7182d |
| row_driver_step_low, step_high (project, F5) | wldrv step | 25 to 35 mV | 11.0 (ss) to 20.0 (fs): step_low not met at any corner, step_high met | every corner | schematic | CI 0e7182d |
| row_driver_rise_slow (project, O4) | wldrv.t95_worst_ns | 1.5 ns | 1.2652, met | ss | schematic | CI 0e7182d |
| bias_startup | wlbias.start_us | 1 us | 0 to 0.20, met | every corner | schematic | `signoff sim signoff/citram4.toml wlbias --corner tt,ss,sf,ff,fs` |
| bias_supply (project) | wlbias.supply_pct | 20 % | 8.95 (fs) to 16.70 (ss), met | every corner | schematic | `signoff sim signoff/citram4.toml wlbias --corner tt,ss,sf,ff,fs` |

The tt figures are for the nominal die at 1.8 V and 25 C. A typical die fails reads of 0 at 1.62 V and -40 C: trimmed at 25 C and 1.62 V (codes 0 to 2 pass, code 1 taken), the sense bench at -40 C gives -66.7 mV for data 0 and one read wrong (`signoff sim signoff/citram4.toml sense --corner tt --at vdd=1.62 --at temp=-40 --samples 0`), against +52.7 mV at 1.62 V and 25 C, +128.5 at 1.8 V and -40 C and +414.1 at 1.98 V and 85 C (the same bench with --at vdd and temp set to each point). With the kit's mismatch at tt, 1.8 V and 25 C, single columns read 0 as 1 (design review, typical die); no project bench runs the whole macro with mismatch, and the sense bench's three tt samples of one slice read right at 397.9 to 549.3 mV (`signoff sim signoff/citram4.toml sense --corner tt --samples 3`).

The trim search's 8 codes at tt overstate the window. Codes 5 to 7 sit at 0.75 V and above, where the adjacent march lost written 1s with the ladder 11 mV higher, and pass the one-slice search by chance (doc/failures.md). The ff and fs misses of this circuit are not traced; the review traced the earlier ones to latches deciding inside one time step (design review S3), and the macro decks still step up to 0.2 ns across each strobe.

### Sense bench, nominal

Both copies of one row with the other 15 columns on its lines, each read over its harder background, no mismatch, at the code of the bench's own trim search (`signoff sim signoff/citram4.toml sense --corner C --samples 0`, schematic, one run a corner, up to five macro or sense runs on the machine at once). Line level is the mean of BL and BLB below VDDA at the strobe; split is BL against BLB there. REF lag is REF against WL_RW at the far end of the row 1.5 ns after enable. The one-slice trim search passes codes at every corner, but at ss and sf the bench's read of a 0 still comes out 1 (data 0 negative). The CPU of the sf run was not kept.

| corner | code | data 0 (mV) | data 1 (mV) | line level (mV) | split (mV) | charge share (%) | REF lag (mV) | CPU: trim search, reads |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 403.0 | 391.3 | 45.0 | 12.4 | 97.2 | 34.5 | 4.5, 0.5 min |
| ss | 3 | -265.7 | 383.1 | 38.6 | 20.4 | 37.5 | 95.2 | 7.0, 0.4 min |
| sf | 3 | -281.1 | 385.7 | 45.6 | 22.5 | 29.7 | 17.9 | not kept |
| ff | 4 | 206.5 | 228.7 | 57.4 | 20.3 | 94.5 | 24.3 | 5.4, 0.4 min |
| fs | 3 | 307.1 | 283.2 | 49.3 | 17.3 | 94.5 | 27.4 | 5.6, 0.4 min |

With the PMOS pull-up's ladder, 60 to 220 mV higher, the same bench gave 666.4 / 600.3 mV at tt with a split of 4.5 mV (commit fffde24). The ladder now sits below the write-1 disturb at tt, and the smaller read current splits the lines more (doc/failures.md).

### Row driver and REF

`make wldrv_bench` (plain ngspice, 16 cells storing 0 on the line and the other 15 drivers of the phase deselected on the shared ladder and rail, commit 8d6f62d). Centre is the mean of codes 3 and 4. Drift is each code at 25 C against the corner's temperature.

| corner | codes 0 to 7 (V) | step min / max (mV) | centre (V) | cell window centre (V) | overshoot (mV) | t95 (ns) | drift (mV) | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0.678 to 0.783 | 14.4 / 15.2 | 0.730 | 0.785 | 49.7 | 0.68 | 0 | 39 s |
| ss | 0.754 to 0.837 | 11.1 / 12.5 | 0.795 | 0.84 | 22.2 | 1.27 | 47.9 | 41 s |
| sf | 0.690 to 0.771 | 11.2 / 11.9 | 0.730 | 0.735 | 5.2 | 1.12 | 55.0 | 39 s |
| ff | 0.611 to 0.737 | 16.9 / 19.0 | 0.673 | 0.775 | 89.2 | 0.43 | 40.0 | 37 s |
| fs | 0.680 to 0.816 | 18.9 / 20.0 | 0.748 | 0.80 | 79.3 | 0.57 | 40.7 | 35 s |

The cell window centres are from doc/cell.md. At tt the ladder sits 55 mV below the centre on purpose: a written 1 is lost above about 0.75 V there (doc/failures.md). The divider current is 34 to 37 uA at every corner from the bias and moves 9 to 17 % from 1.62 to 1.98 V (`signoff sim signoff/citram4.toml wlbias --corner tt,ss,sf,ff,fs`, rows bias_supply and bias_startup, start-up 0 to 0.20 us after a 10 us ramp). The step no longer moves 5 times over the corners, but it is half the 30 mV asked for; overshoot, step and drift stay open (signoff/pending).

REF is within 34.5 mV of WL_RW at tt and 95.2 mV at ss at the far end of the row 1.5 ns after enable (sense bench above). REF has a row driver and a ladder of its own. A driver four times the row driver with its own rail came within 2.8 and 13.0 mV on REF but put the tt balance at 25.5 %; drivers two to four times larger with their ladder load scaled came within 35 to 55 mV at ss but settled 12 to 45 mV below WL_RW, and the four-times driver with a boost once pushed REF to 1.1 V in the macro and flipped the reference cells, so none is used on REF (doc/failures.md).

### Read loop

`signoff sim signoff/citram4.toml fvf_loop` at the five corners: DC loop gain 5.2 (ss) to 12.6 dB (tt), unity gain at 115 to 231 MHz, phase margin 66.8 (ff) to 116.1 degrees (ss), and a read-current step settles to within 5 mV in 6.4 (sf) to 7.6 ns (fs). With the standing sinks at L 1 um, twice their current, the step settled in 3.6 to 5.5 ns (doc/failures.md). With the ladder 60 to 220 mV higher (commit fffde24) the gain was 5 to 14 dB and the settling 1.5 to 4.3 ns.

### CPU and size

The macro has 3,274 kit devices (`make devices`, commit 8d6f62d): 1,024 cells, 176 in the reference row, 904 in the read paths with their shared bias and timing, 835 in the row decoder with its 33 drivers and three ladders, 12 in the row drivers' bias, 323 in the write path, detector and gating. The first cut had 4,089; the budget is 3,000.

| bench run | CPU time | run |
|---|---|---|
| march (and adjacent), 64 accesses | 21.7 to 25.6 min with up to eight runs at once, after a trim search of 5.4 to 7.5 min (28.6 to 29.5 at sf, where no code passes and all eight are tried) | CI, ngspice time in each run's log |
| access, 8 accesses | 3.4 to 3.5 min after its trim search of 7.5 min | CI |
| power, 8 accesses | 3.5 min after its trim search of 5.6 min | CI |
| leakage | 0.6 min | CI |
| sense, one sample | 8.4 min at ss (7.6 to 9.0), almost all of it the nominal trim search that each sample then ran; at sf no code passes, the search tries all eight, and the samples passed the bench's 30-minute limit. The samples of a corner now share one search, run inside the first sample, and the bench's limit is 60 minutes | CI of commit 3b89323, 30 samples at ss |
| cell, one corner | 8 s | `signoff sim ... cell --corner tt` |
| fvf_loop, one corner | 6 s | `signoff sim ... fvf_loop --corner tt` |
| wlbias, one corner | 3 s | `signoff sim ... wlbias --corner tt` |
| wldrv, one corner | 35 to 41 s | `make wldrv_bench` |
| vsa, one corner | 23 to 27 s | `make vsa_bench` |
| rowdec_race, one corner | 2.4 to 3.1 min | `make rowdec_race` |
| whole `.ci/run` | 65 and 72 min on 8 cores (commits 0e7182d and 8051158), 78 min (commit 7b7d149); the runs of commits 3b89323 and 71de542 were stopped when the sf sense samples ran past their limit (signoff/pending, march-cpu); 60 allowed and 30 aimed at | CI |

Seven macro runs now share the memory (2.7 GB each), but each of them runs slower with seven at once, and the sense samples grew, so the sign-off did not get shorter. What is not met or not built is in `signoff/pending`, which CI prints.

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
| xschem/ | leaf cells: hand-drawn schematics of the read path, line drivers and decoder gates (blbias, csa, vsa, rdbias, rdctl, wldrv, wlladder, refdrv, rdinv, rdand2, rdand2x), and `NAME.dev` device tables with the `NAME.sch` that `scripts/mksch.py` types out from them for the rest |
| spice/ | levels above the leaves: `slice.sp` and `citram4.sp` typed out by `scripts/mknet.py`, `rowdec.sp` by `scripts/mkrowdec.py`, and the hand-written `readbias.sp` |
| rtl/ | `citram4_seq.sv` and its d_cosim wrapper |
| benches/ | plain ngspice decks: the whole-macro benches (march, access, power, leakage), the cell, power-on, read-loop and row-driver benches, the block benches, the cosim demo, and the march program |
| scripts/ | the schematic and netlist generators, `citram4_bench.py` (trim search, sense deck, program build and runs), `measure.py` (every figure computed outside ngspice) and `count_devices.py` |
| signoff/ | `citram4.toml`, the locked `citram4.limits.toml` and `slice.limits.toml`, and `pending` |
| flow/seq/ | the sequencer's stock OpenROAD flow |
| tests/ | the project's tests; `tests/faults` holds the planted faults and `tests/cases` the synthetic inputs of the measurement tests |
| doc/ | `cell.md`, `datasheet.md`, `design_review.rst`, `failures.md`, the schematic plots |
