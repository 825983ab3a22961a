Design review
=============

The plan was reviewed before design work by readers who saw only the requirements and the plan. They reported faults they could show with a failing case. A second reading of the plan and the specification added four cases (R1 to R4 below). Each row names the test or run that covers the case in this first cut, and its state after the runs recorded in the README.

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
     - Sensing bias on only from sense_en to the delayed strobe (about 11.5 ns of 40). The bias does not yet follow the reference current.
     - Power bench at tt. See the README for the figure.
   * - O4
     - The NMOS divider cannot reach the sf window at 1.62 V; the last 10% of the rise is subthreshold.
     - serious
     - The divider is a PMOS pull-up against an NMOS diode with trimmed NMOS segments, with a boost for the rise.
     - Row-driver bench (``make wldrv_bench``) of V_WL and t95 for all codes at five corners. t95 is 1.24 ns at ss and 0.73 ns at sf. The codes reach the window centre at every corner, but the boost overshoots by up to 118 mV, which is open.
   * - O5
     - The bit-line step at sense_en injects a data-dependent charge (all-1 column hangs 17 nodes on BLB).
     - serious
     - Not met: the lines drop 50 to 150 mV while sensing. The CSA holds its equaliser until REF rises, which keeps most of the step out of the integration.
     - Sense bench over solid backgrounds prints line_drop_mv. Open.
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
     - Reference cell of four copies, kick dummy, integrating CSA, delayed strobe. The ss cell current is only 0.36 uA, so the first cut does not reach 200 mV nominal there.
     - Sense bench, 30 samples at every corner. Open.
   * - B3
     - The V_WL window budget has no read-disturb share and too little mismatch.
     - serious
     - Disturb limit defined with BL at VDDA - 50 mV for 10 ns; ladder offset by half a step.
     - Cell bench window at every corner; the trim search window is printed by every bench that runs it. Open: one code passes at tt, ff and fs, none at ss and sf.
   * - B4
     - The 30-minute CI aim has no margin.
     - serious
     - The first whole-macro march was timed before the bench set was frozen; the CPU time of each bench is recorded. The sequencer's clock is now a digital source into a Verilated sequencer (29% fewer iterations than the analog clock), device bypass is on, and the trim search stops above its window. Not met: a march takes 33 to 40 minutes with six at once, and the clean-clone .ci/run of commit 9e5ef2d took about 92 minutes.
     - README, CPU table. Open.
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
     - We budget a full 30 mV step for centring, so the required window grows to 220 mV at tt. The cell's tt window is 290 mV, but the trim search passes two codes at tt (0 and 1).
     - Project row ``trim_window_budget``: the march's trim search passes at least 6 codes (220 mV at 35 mV a code) at every corner. Still open and listed in signoff/pending.
   * - R4
     - The sequencer shows busy low during start-up, so a request can be lost.
     - serious
     - busy is high from reset until the first ref_preset pulse ends; a request is taken on the edge that ends a clock with busy low, including the 40 ns edge of a running access.
     - Sequencer phase bench (busy after reset, back-to-back requests, request during busy). Fixed.
