Design review
=============

The plan was reviewed before design work by readers who saw only the requirements and the plan. They reported faults they could show with a failing case. A second reading of the plan and the specification added four cases (R1 to R4). The first cut was then reviewed after it had run (F1 to F12), and the revised plan once more (P1 to P5). Each row names the test or run that covers the case, and its state after the runs recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run, state
   * - O1, L1
     - Writing 1 over 0 at ss and sf, 1.62 V, -40 C: the pass NMOS lifts the low node only to V_BL - Vtn(body), below the trip point of the inverter fed from V_BL.
     - fatal
     - Cell NMOS at L = 0.5 um (lower Vtn), PMOS at minimum length, drop chosen from the cell bench. The static ceiling is still -23 mV at ss; the dynamic write works in the bench.
     - Cell bench at tt, ss, sf, ff, fs (doc/cell.md); march and trim search at ss and sf. Open at ss (constraint table not met).
   * - O2
     - The write word line is at full level for only about 2 ns at ss.
     - serious
     - 10 ns word-line pulses (WL_RW 5 to 15 ns, WL_W 20 to 30 ns) in the sequencer; the write limit is measured with a 10 ns pulse.
     - Sequencer phase bench; cell bench write limit; trim search and march use the sequencer's phases. Done.
   * - O3, B2
     - Read power cannot carry the cell current that the sense target needs.
     - serious
     - The line feeds carry only the cell current and a few uA of standing sink while sense_en is high, and the CSA integrates only the difference of the two feeds. The sink gates sit on a replica line at the read code, so the standing current follows the die's NMOS.
     - Power bench at tt (row read_power). See the README for the figure.
   * - O4
     - The NMOS divider cannot reach the sf window at 1.62 V; the last 10% of the rise is subthreshold.
     - serious
     - The divider is a PMOS pull-up against an NMOS diode with trimmed NMOS segments, with a boost for the rise.
     - Row-driver bench ``wldrv`` (benches/blk_wldrv.sp) in signoff at every corner, rows row_driver_rise_slow, row_driver_overshoot, row_driver_step_low and row_driver_step_high; the drift from 25 C comes from ``make wldrv_bench``. t95 is 1.24 ns at ss. The overshoot (up to 118 mV), the step and the drift are open and listed.
   * - O5
     - The bit-line step at sense_en injects a data-dependent charge (all-1 column hangs 17 nodes on BLB).
     - serious
     - The standby holders keep the lines at VDDA through the word-line and REF rise and release about 1 ns into sensing. The followers then settle the lines at the sensing level, and the CSA precharge releases a further 1 ns later, so the step's charge goes through the sensing devices and never reaches the integrating nodes.
     - Sense bench over solid backgrounds prints line_split_mv and line_level_mv (row sense_line_split_typical). Open: 7.4 mV at tt since V_WL was lowered below the write-1 disturb, 11.5 to 21.1 mV at the other corners (`signoff sim signoff/citram4.toml sense --corner C --samples 0`).
   * - L2
     - A disturbed reference cell stays wrong until the next power-up.
     - serious
     - ref_preset port and phase: REFSET to VDD with REF low, after reset, in every read cycle and before every code of the trim search.
     - ``make represet``: the reference cell starts flipped with no preset before the program; the read after one read cycle is correct. 0 failures at tt, V_WL code 1. Run at tt only.
   * - L3
     - A trim at each corner's own temperature hides the temperature drift.
     - serious
     - Every bench that needs a code runs the trim search at 25 C and the corner's supply, then its own test at the corner's temperature.
     - march, adjacent, access, power and sense benches. Done.
   * - L4
     - A fixed-charge initial discharge flips half-selected 0s at fast and hot.
     - serious
     - The write driver's discharge is a follower that turns itself off at V_BL, so it ends on the line voltage.
     - ``make lone0``: one 0 in a column of 1s and the reverse, ff, 85 C, 1.62 and 1.98 V, V_BL codes 4 and 7. The lone cell kept its data at all 8 crossings; the lowest line was 1.19 V (1.62 V, code 7). The written row already held the value written, so the write did not flip a cell.
   * - L5
     - REFSET carries 16 reference currents, WL_W only the row's zeros; a one-slice bench cannot see the difference.
     - serious
     - Pull-downs of 80 um (word lines) and 20 um (REFSET); the sense bench carries the other 15 columns' cells and reference cells on the same lines with their wire.
     - Sense bench; march prints wlw_far_max_mv. See the README.
   * - B1
     - The sense differential at ss cannot keep 60 mV under mismatch.
     - fatal
     - Reference cell whose current path is four cell-sized copies, fully differential integrating CSA, equaliser released from a digital edge, delayed strobe. The ss cell current is only 0.2 to 0.36 uA, and the REF kick swamps it.
     - Sense bench, 30 samples at ss and at sf (row sense_differential). Open.
   * - B3
     - The V_WL window budget has no read-disturb share and too little mismatch.
     - serious
     - Disturb limit defined with BL at VDDA - 50 mV for 10 ns; ladder offset by half a step.
     - Cell bench window at every corner; the trim search window is printed by every bench that runs it. At tt all eight codes pass; at ss and sf none.
   * - B4
     - The 30-minute CI aim has no margin.
     - serious
     - The CPU time of each bench is recorded. Digital clock into a Verilated sequencer, device bypass, a trim search that stops above its window and steps at 100 ps, and 653 fewer kit devices than the first cut.
     - README, CPU table and the clean-clone run's time.
   * - B5
     - Word-line and REFSET pull-downs must sink about 0.5 mA at ff.
     - serious
     - 80 um word-line pull-downs; the citram4 netlist carries 0.38 ohm and 0.4 fF of wire between slices on every row line.
     - March prints the largest far-end rise of WL_W during reads (wlw_far_max_mv).
   * - R1
     - The 150 mV window allowed at the worst corner is 40 mV short of the error budget once mismatch is added.
     - serious
     - We take the full error sum, 190 mV, as the window needed at every corner. The cell gives 100 mV at ss and 70 mV at sf, so the case stands.
     - Project row ``window_error_budget`` in signoff/citram4.toml: the cell bench's window_mv at least 220 mV (the error sum with a full centring step, see R3) at every corner. Met at tt only; still open and listed in signoff/pending.
   * - R2
     - A mismatch run that re-trims V_WL for each sample hides weak read currents.
     - serious
     - The sense bench runs its trim search on the nominal slice (mismatch off in the header) and holds that code for the sample.
     - Sense bench; the unit test NominalHeader (tests/bench) checks that the trim search's header has mismatch off and that a header without the switch fails the run. Fixed.
   * - R3
     - Taking the lower middle code of an even run can miss the true centre by almost a step, more than the 15 mV allowed.
     - serious
     - We budget a full 30 mV step for centring, so the required window grows to 220 mV.
     - Project row ``trim_window_budget``: the march's trim search passes at least 6 codes (220 mV at 35 mV a code) at every corner. Met at tt (8 codes), open at the other corners and listed.
   * - R4
     - The sequencer shows busy low during start-up, so a request can be lost.
     - serious
     - busy is high from reset until the first ref_preset pulse ends; a request is taken on the edge that ends a clock with busy low, including the 40 ns edge of a running access.
     - Sequencer phase bench (busy after reset, back-to-back requests, request during busy). Fixed.
   * - F1
     - The read path passes 4% of the cell's charge to the CSA, inverted, on a common mode that falls 0.7 V.
     - fatal
     - Each line is held by a flipped follower: a PMOS sensing device with its source on the line and a standing sink on its drain, which drives the gate of a PMOS feed from VDDA. The feed carries the cell current and nothing else takes it, because the standby holder is off while sensing. Copies of the two feeds drive a fully differential CSA.
     - Sense bench prints charge_share_pct (row sense_charge_share_typical, 99.6% at tt); loop bench fvf_loop (row read_loop_phase_margin, 69.5 to 118.2 degrees at the five corners, clean-clone .ci/run). Met at tt.
   * - F2
     - The equaliser waits for REF to cross a threshold, so T1 vanishes at ss.
     - fatal
     - The CSA precharge and equaliser release from sense_en delayed by eight inverters, about 2.3 ns at tt and 3.6 ns at ss (rdctl), never from REF.
     - Sense bench at ss and sf. The release no longer depends on REF, but the ss reads still fail (see B1).
   * - F3
     - Data 1 is made of edge residue, not of reference current.
     - serious
     - The REF and word-line rise kicks land while the holders still hold the lines at VDDA. The reference pass device is one transistor, not a 2x2, which cuts its kick about fourfold.
     - Sense bench, data 1 within 20% of data 0 (row sense_balance_typical). Met at tt; the fall kick of REF is still what limits ss (doc/failures.md).
   * - F4
     - REF is under-driven.
     - serious
     - The reference row's load fell with the single pass device. A driver four times the row driver tracked REF within 30 mV, but its boost pushed REF to 1.1 V in the macro and flipped the reference cells. Drivers two to four times the row driver with their ladder load scaled alike tracked within 35 to 55 mV at ss but settled 12 to 45 mV low. REF keeps a row driver with a ladder of its own. The replica sink line has a row driver and ladder of its own (refdrv).
     - Sense bench prints ref_lag_mv (row ref_tracking_slow at ss): 95.2 mV at ss, 34.5 mV at tt (`signoff sim signoff/citram4.toml sense --corner ss` and `tt`, `--samples 0`). Open.
   * - F5
     - The V_WL ladder is off centre and does not track.
     - serious
     - A shared ladder with replica followers removed the overshoot, but its step and drift were worse than the first driver's. The first driver's ladder is one leaf (wlladder) shared by the 16 rows of a phase, and the trim is decoded once. The divider current no longer comes from a PMOS pull-up on VDD, which moved it 3.4 times over the corners, but from a current source in the ladder set by a self-biased bias (wlbias): 34 to 37 uA at every corner, 9 to 17 % from 1.62 to 1.98 V. Codes 3 and 4 now sit at 0.723 and 0.738 V at tt, below the write-1 disturb there; at sf they reach the window centre (0.724 and 0.735 V against 0.735), at ss and fs they sit 40 to 60 mV below it and at ff about 100 mV below it (cell centres from doc/cell.md), and the steps are 11 to 20 mV (doc/failures.md).
     - Row-driver bench (rows row_driver_step_low and row_driver_step_high, drift from ``make wldrv_bench``), bias bench (rows bias_startup and bias_supply, fault wlbias_resistor_gate). Open for step, drift and the centre at ss, ff and fs.
   * - F6
     - The boost overshoots into the disturb margin.
     - serious
     - The shared ladder's VM lags the line and trips the boost's stop earlier, which halved the overshoot. A weaker boost and a timed second divider were tried before and cost t95 at ss (doc/failures.md).
     - Row-driver bench, row row_driver_overshoot: 5 to 89 mV against 20, largest at the low codes at ff and fs (`make wldrv_bench`). Open.
   * - F7
     - The V_BL generator misses its range and the discharge pulse is missing.
     - serious
     - Not in this cut; the write path is rebuilt with the corners.
     - ``make wdrv_bench`` at every corner and code: 235 to 540 mV in steps of 5.5 to 31.6 mV. The cell bench is not re-run at the generator's drop; doc/cell.md brackets its ceiling margin. Open, listed in signoff/pending.
   * - F8
     - Benches stand ideal parts in for the IP.
     - serious
     - The loop bench draws its read current through a copy of the cell's read path and takes its sink bias from the real replica driver; the sense and trim decks carry the other 15 columns of the row with the march's checkerboard. The cell bench drives the lines through 5 kohm and 40 fF and the word line through 500 ohm, and measures its window again with both lines at the sensing level and the row driver's overshoot.
     - Cell bench (doc/cell.md). The write-driver bench still loads with ideal capacitors (open, with the write path).
   * - F9
     - Figures rest on untested code and on several commits.
     - serious
     - Every figure the bench code computes is in scripts/measure.py with short tests; the macro benches are plain decks; the README's figures name their runs.
     - ``make test`` (tests/bench). The trim and sense benches are plain decks too (benches/trim.sp, benches/sense.sp). Done.
   * - F10
     - The sign-off takes 92 minutes.
     - serious
     - 3,274 kit devices against 4,089 (one ladder a phase, a bias block of 12), a trim search at 100 ps, plain macro decks, seven macro runs at once where the memory allows.
     - README, CPU table and the clean-clone run's time. The device budget of 3,000 is open.
   * - F11
     - The mismatch run was judged at tt.
     - serious
     - The locked row now runs at ss and sf.
     - Row sense_differential. Done (the row itself is open).
   * - F12
     - No sizing of the cell gives the 220 mV window at ss and sf.
     - serious
     - None in sizing. The read path now holds the lines about 57 mV below VDDA at tt, and the trim search passes all eight codes there.
     - Cell bench window rows; row window_error_budget. Open at ss and sf.
   * - P1
     - A saturated feed cannot hold a line within 5 mV of VDDA.
     - serious
     - The feed works in triode about 40 to 70 mV below VDDA, regulated by the follower loop; both lines sit at the same sensing level, set by the replica of the sensing device at twice its current density.
     - Sense bench, line_split_mv 7.4 mV and line_level_mv 48 mV at tt (`signoff sim signoff/citram4.toml sense --corner tt --samples 0`); 4.5 mV with the ladder 60 mV higher. Open (doc/failures.md, line split at the lower V_WL).
   * - P2
     - A bias that follows the column's reference has nothing to follow in T2.
     - serious
     - The standing sinks sit on a replica line driven at the read code for the whole of sense_en, shared by all columns.
     - Sense bench at every corner, data 0. Right sign at tt, ff and fs; wrong at ss and sf (same runs as P1).
   * - P3
     - A standing feed integrated by the CSA pins its nodes and costs power.
     - serious
     - Each CSA node gets its own line's feed copy and loses the other line's through an NMOS mirror, so the standing current cancels; both nodes start at VDD - Vtn, where copies and mirrors are saturated.
     - Sense bench at ss, tt and ff; power bench at tt.
   * - P4
     - A sense sample with its own nominal trim search costs minutes.
     - serious
     - The samples of a corner share one nominal trim search, which steps at 100 ps and stops above its window.
     - ``signoff sim signoff/citram4.toml sense --corner tt --samples 2``: one search for three runs. README, CPU table.
   * - P5
     - The device budget had no room for what the rules demand.
     - serious
     - The reference row lost its kick dummy and half of each reference cell (176 devices for the row), the trim decode is shared, and one ladder serves each phase. A 16-device VSA failed in the macro at ff and fs. The row decoder (832) and the read paths (903) are still over their shares.
     - ``make devices``: 3,258 kit devices against 3,000. Open.
   * - Address rule
     - The address and the phase enable change on the same clock edge, so the old row can see the new enable.
     - serious
     - Both row enables pass two inverters ahead of the ready gate, a gate behind the inverted address bits.
     - ``make rowdec_race``: back-to-back reads of every row, the worst other line 0.02 mV at tt and 0.01 mV at ss (45 mV at ss before). Done.
   * - Row-driver bias
     - A self-biased current reference can rest at zero current, follow VDD through a device biased from VDD, or be kicked by the rails it feeds.
     - serious
     - Start-up inverter on the two-diode node VR with a kick device on PB; the bias resistor's gate on VR, not VDD; 1 pF on PB against the rails' steps; the latch load's wells on VDD so that deselected drivers cannot feed the rail.
     - ``blk_wlbias`` (rows bias_startup and bias_supply at every corner, also a 100 ns ramp), fault wlbias_resistor_gate, ``rowdec_check`` at fs against the row-driver bench (0.713 against 0.714 V).
   * - Power metering
     - Global rail labels joined the macro's VDD to the bench's unmetered node.
     - serious
     - Rails on the ports; the power bench fails below 1 uA on the macro's VDD pin.
     - Power bench at tt: 338.04 uW against 300. Open.
   * - Typical die
     - The tt figures hold only for the nominal die at 1.8 V and 25 C, not over supply, temperature and mismatch.
     - serious
     - The rows and the datasheet say so.
     - Sense bench at tt, 1.62 V, -40 C: data 0 at -66.7 mV. Open.
