# Design failures

Each entry gives what failed, why, and what we changed. Figures come from the runs named with them.

## Cell

- **No write at ss with minimum-length NMOS.** With 0.42/0.15 NMOS and PMOS the cell never flipped at ss, 1.62 V, -40 C, for any V_WL up to 1.3 V and any drop up to 0.9 V (plain ngspice sweep). The PMOS threshold there is about 0.94 V, so a lowered BL could not pull DNB down, and the pass NMOS, whose gate is DNB, held DN at its ceiling of about 0.4 V. We moved the NMOS to L = 0.5 um, where the kit's reverse short-channel dip lowers Vtn by about 140 mV at ss.
- **Bench started from a false state.** The first window sweep set `.ic v(dnb)={vblx}`, which ngspice did not evaluate as intended, and DNB started at 1.43 V, above the lowered BL. We now start the cell from its operating point with a numeric `.ic` on DN alone and ramp BL down as the write driver does.
- **Constraints not met at ss and sf.** `signoff sim signoff/citram4.toml cell` at ss gives a write ceiling margin of -23 mV at the design code (100 mV required) and a reach headroom of -34 mV (150 mV required). The ss and sf windows are 100 and 70 mV, against 150 mV for the worst corner. No size in the sweep met all constraints at ss, because Vtn + |Vtp| there is about 1.6 V, the whole supply. We kept the sizes with the widest tt window (290 mV) that still write at every corner in the bench, and we leave the ss and sf windows open.

## Read path

- **Data-1 reads resolved wrong with a resistive CSA load.** The first CSA had PMOS diode loads with an 85% cross-coupled pair, so its output followed the current difference rather than integrating it. The data-1 signal, made in T1, decayed through T2 before sae, while the data-0 signal, made in T2, did not. At tt data 1 read -97 mV. We replaced the loads by a precharge to VDD and let NMOS mirrors discharge CSO and CSOB, so the CSA integrates.
- **Latch on the integrating nodes.** The first VSA was a cross-coupled latch built on CSO and CSOB with a gated head and foot. With the head and foot off, the pair still conducted between the nodes and amplified any difference before the strobe. A column with no word line raised showed 263 mV at the strobe. The VSA is now a strobed latch whose inputs are gates only, followed by a NAND hold latch.
- **Reference-cell kick as large as the signal.** A 2x2 reference cell has four times a cell's Miller capacitance. When REF rises, RNB pushes RN above VDD and RN pushes charge back into BLB through the PMOS. The conveyor saw about +2.6 uA on BLB for 1 ns, comparable to the whole T1 signal, and data-1 reads failed. We put a second reference cell on the far end, turned round (its conducting side on BL) with REFSET on VDDA. It stays preset, conducts nothing, and gives BL the same kick at each REF edge.
- **Word-line fall at the strobe.** WL_RW falls at 10 ns, on the same clock edge as sae, so the cell's kick at the WL_RW rise was never cancelled by the opposite kick at its fall. Data-0 reads then lost most of their margin. The slice now delays the strobe by about 1.5 ns (four long-channel inverters in blbias), so the CSA integrates across both word-line edges.
- **Decisions kept the previous dout at low common mode.** With the trim program at tt and code 0, a read of a 0 with +55 mV at the strobe returned 1, while a later read with +56 mV returned 0. The CSA common mode had fallen to about 0.8 V there, where the latch input pair has little overdrive, and a slow decision leaves the hold latch in its old state. Halving the mirror ratio raised the common mode to 1.4 to 1.6 V but cost the data-0 signal its sign. Halving both the holder conductance and the conveyor current made data 0 worse too. This is open, and it is what limits the trim window.
- **Model bin failure.** An nfet 0.42/20 sink stops the ss run with "Pclm is not positive". Long sinks are now series stacks of 0.42/8 devices.
- **Bit lines not within 5 mV.** The conveyor needs a holder current, so the lines sit 50 to 150 mV below VDDA while sensing (the sense bench prints line_drop_mv). A simple conveyor that holds the line within 5 mV passes only about 12% of the cell current on to the CSA. Meeting the rule needs a regulated conveyor with its own stability bench. That is left for the next cut.

- **Data-1 reads wrong in the whole macro.** The march at tt (clean-clone `.ci/run` of commit 1084248, stopped after its first macro runs) read 200 of 512 bits wrong, all of them 1s read as 0. A 20-access run of the same deck with the cells of columns 0 and 1 probed showed every write right and held. The sense bench at tt (`signoff sim signoff/citram4.toml sense --corner tt --samples 0`) shows the cause: data 1 gives +83 mV at the strobe, but CSO and CSOB sit at 0.62 and 0.70 V, where the VSA's NMOS input pair has about 0.1 V of overdrive, and the latch resolves the wrong way. This is open. A PMOS-input latch, or a CSA whose nodes end higher, is the next step.
- **Trim search on a lone slice is optimistic.** The trim deck's row drivers carry one column's cells, with the other 15 columns left off the row lines. It passes code 1 at tt, where the whole macro fails its data-1 reads. The sense deck already carries the other columns on WL_RW, WL_W, REF and REFSET; the trim deck needs the same. This is open.

- **Reads of a 1 came out 0 (VSA input pair without overdrive).** With the NMOS-input strobed latch, the march at tt read every 1 as 0 (160 wrong bits, clean-clone run of commit 260608a), though the data-1 differential was +83 mV: CSO and CSOB had fallen to 0.62 to 0.70 V by the strobe, and a 0.15 um NMOS of this kit carries 0.4 uA at 0.6 V. A PMOS-input latch was tried next. It resolved too slowly, because a 2/0.3 PMOS carries 0.15 uA at 0.78 V source-gate (about 0.9 to 1 V threshold), and CSO and CSOB sit near 1 V at the larger codes. The VSA is now a latch on CSO and CSOB themselves, with a PMOS and an NMOS cross-coupled pair, so one pair has overdrive at any common mode. Its gated set and reset feed the NAND hold latch. In a bench of the VSA alone it resolved +-30 mV at common modes of 0.5 to 1.3 V, at tt and at ss, -40 C, 1.62 V.
- **The latch's own faults.** The first cut left the header and footer nodes floating between strobes. They kept charge from the last read, so the pairs regenerated on the integrating nodes before the strobe (a data-1 read at code 0 gave -558 mV in the sense bench). Both nodes are now parked at the far rails. The CSA's precharge also began when sense_en fell, 1.5 ns before the delayed strobe ended, so it fought the latch. That raised read power from 273 to 437 uW, and the precharge could reach the hold latch while it was still open. EQ now rises only once the strobe has fallen. The two PMOS that set EQ are in series and each twice as wide, because at the old width the keeper held EQ at 0.54 V and the lines were never precharged again.
- **Data-1 differential set by the CSA's ratio.** With the latch on CSO and CSOB, their load grew and the data-1 differential fell to 56 mV at code 1. A shorter mirror output (0.42/2) gave 250 mV for a 0 but only 13 mV for a 1, because both nodes fell to 0.53 V and the mirror left saturation. At 0.42/3 the sense bench at tt gives 130 mV (0) and 66 mV (1) at code 1.

## Read path, second cut

The second cut replaced the triode holder and PMOS conveyor by a flipped follower on each line, whose feed current is copied into a fully differential CSA. This closes the first cut's open items on the 5 mV line rule, the lone-slice trim search (the trim deck now carries the other 15 columns of its row) and the low common mode at the strobe. The entries below were met on the way.

- **Follower started late.** With the feed gate parked at VDDA and only the few-uA standing sink to slew it by about 0.8 V, the feed came on 5 to 10 ns into the read (plain ngspice exploration decks of one column at tt). A strong sink, 5 uA, still took 4 ns. A pulse of about 0.8 ns at the start of sensing (BST) now pulls every feed gate and the replica's SBP low, and the loop settles from below in 1 to 2 ns while the standby holder still holds the line.
- **Loop poorly damped with a large feed.** A 4 um feed with a 1.5 uA sink rang at about 1 GHz and the lines swung 1.5 to 2.1 V. The feed is now 0.94/0.15 in triode and the sensing device 2/0.15, and the loop bench gives 66 to 107 degrees of phase margin over the corners (fvf_loop).
- **Replica gate driven from a diode.** A sink bias from a PMOS current into an NMOS diode had 32 sink gates, about 115 fF, on a node with a few uA, and took about 19 ns to settle from a cold start. The sink gates now sit on a replica line driven at the read code by a copy of the REF driver for the whole of sense_en.
- **Split precharge burned 200 uA.** Precharging CSO to VDD and CSOB to VSS and then sharing the charge put both latch pairs of the VSA in conduction between reads (203 uA for two columns in the exploration deck). Precharging both to VDD stopped that, but then the PMOS copies had no headroom and only the mirrored sinks acted, so the common mode collapsed at ff and fs. Both nodes are now precharged by NMOS followers to about VDD - Vtn, where copies and sinks are both saturated.
- **REF kick.** The 2x2 pass device of the reference cell pushed about 10 fC into BLB at each REF edge, several times the ss signal. The pass is now one 1.68/0.5 NMOS. A minimum 0.42/0.15 pass made the reference flip during reads at ss and sf, because its higher threshold raised the trip point of that inverter. With one cell-sized pass the reference still flipped at ss at 0.8 V (static 10 ns read, line 50 mV below VDDA), while the cell holds to about 0.89 V, because the series PMOS pair of the current path is weakened by body effect. The pass is now twice the cell width and the current-path PMOS 0.55 um wide (0.42 in the cell), which gives I_R about equal to I_C at tt.
- **Every read in the macro returned the same word.** The first march at tt with the new read path read 263 of 512 bits wrong, all columns alike (signoff sim march at tt). The shared strobe, driven by a 2/1 um inverter into the 16 VSAs, rose so slowly that the latch footer pulled both nodes down before the pairs regenerated, and the hold latch kept its old state. The strobe now has two buffer stages and a 10/5 um output, and the same access program then read every word right (plain ngspice on the access deck with probes, tt, code 3).
- **Operating points with metastable cells.** The loop bench's operating point left its unset cells between their states, and they drew tens of uA from the lines. Every latch in the bench now has a `.nodeset` and a `.ic`. A static read also flips a cell at V_WL, so the bench draws its read current through a copy of the cell's read path.
- **Operating point lost again with the row drivers' bias.** With wlbias in the loop bench and `.nodeset` guesses on its inner nodes as well as on PB, the direct solve at tt and fs settled with every cell of the open-loop copy at about 0.73 V on both nodes. The feed then carried 48 uA at tt and 111 uA at fs, the sensing drain sat at 36 mV, and the loop gain was -25 and -45 dB, so the phase-margin row had no value at either corner in the clean-clone run of commit 74381b5. The bench now guesses PB alone. That brings every cell to its state and the feed to 2.1 to 4.6 uA at the five corners (`signoff sim signoff/citram4.toml fvf_loop --corner tt,ss,sf,ff,fs`).
- **Reads of 0 lost at ss and sf.** At ss the cell current is about 0.2 uA, 1 fC over T2, while the reference kick at the fall of REF (its RN node recharged from BLB) is several fC and arrives in the integration window. The trim search at ss finds no passing code: every read of a 0 comes out 1 (plain ngspice on the trim deck at ss, code 3). This is open, with the ss and sf rows.
- **Divide by a zero cell charge.** In 9 of the 30 sf mismatch samples of the clean-clone run of commit 9edb2f0 the read cell flipped, carried no charge, and the charge-share line divided by zero, which voided the sample's differential too. The share is now printed only when the cell carried charge.
- **Adjacent code at tt.** The march at code 4, next to the production code 3, reads a few bits wrong at tt, and different ones from run to run: a 0 in column 0 of rows 8 and 12 (clean-clone run of commit 9edb2f0), four 1s in columns 8 to 14 of row 12 in the inverse pass (clean-clone run of commit b9acd1c), two 0s in column 13 of rows 1 and 3 with the shared ladders (`signoff sim signoff/citram4.toml adjacent --corner tt`), none with the shared ladders and a 16-device VSA (clean-clone run of commit 7eecb41), and seven 1s in rows 9 and 0 of the inverse pass (clean-clone run of commit fffde24). Probing the b9acd1c case in plain ngspice showed the mechanism. A 1 is written in the WL_RW phase of a write and then sees the same access's WL_W pulse, which passes V_WL into DNB through MNB. Above about 0.79 V, the trip point of inverter A fed from VDDA at tt, DNB no longer follows the word line. It stops one threshold below DN, DN sags to about 1.46 V, and the cell sits at its trip point and drifts. At code 4 (0.865 V) four cells of the far half fell over about 1.8 ns into the pulse, when the 0s of the odd columns flipped, while column 0 drifted on and held. The trim deck's cell sits at the same point at codes 4 and 7, but its drift does not finish within the 10 ns pulse, so the search passes all eight codes at tt. The cell bench puts the disturb limit at 0.84 V at tt, between codes 3 and 4, so codes 4 to 7 pass the search by chance. The cure is a ladder whose codes 3 and 4 straddle the tt window centre (0.74 V, about three codes below today's), which is the open ladder item. Placing the trim deck's slice at the far end of the row instead of next to the drivers changed nothing (plain ngspice on the trim deck, codes 3, 4, 5 and 7). This is open.
- **Loop gain.** The follower's loop gain was only 5 to 14 dB (fvf_loop, commit fffde24; 4.8 to 12.0 dB on the lowered ladder), because the feed works in triode and the sensing device is short. The lines meet the 5 mV split at tt (4.5 mV) but not at ss and sf. This is open.
- **Reads of 0 lost on a typical die at the cold low-supply end.** The tt runs hold the nominal die at 1.8 V and 25 C. At 1.62 V and -40 C a typical die, trimmed at 25 C and 1.62 V (code 1), gives -66.7 mV for data 0 in the sense bench, a 0 read as 1. At 1.62 V and 25 C it gives +52.7 mV, at 1.8 V and -40 C +128.5 mV and at 1.98 V and 85 C +414.1 mV, so of these four points the read is lost only where the low supply and the cold meet (`signoff sim signoff/citram4.toml sense --corner tt --at vdd=V --at temp=T --samples 0`, one run each). This is open (function).

- **VSA stack lost to the output pull-up at fs.** The first 16-device VSA had 0.84 um strobe gates, 0.42 um data devices and a 0.64 um output PMOS. At fs, 1.98 V, 85 C, the stack could not pull DOUT below the keeper's trip point, DOUT hung near 1.1 V and 9 of 18 decisions were wrong (`make vsa_bench`). The strobe gates are now 1.26 um, the data devices 0.56 um and the output PMOS 0.5 um, and the keeper NMOS has L = 1, which raises its trip point.
- **Gate load on the integrating nodes slowed the VSA at ss.** With 0.84 um data devices the latch took 1.03 ns to resolve 30 mV at a 0.6 V common mode at ss. At 0.56 um it takes 0.89 ns, and the load on CSO falls from 3.8 to 3.3 fF (3.6 fF with the 28-device VSA).
- **VSA rails as global nets.** The 28-device VSA parked its header and footer through xschem's vdd and gnd symbols, which write `.GLOBAL VDD VSS`. A bench that powered it from a supply of another name left its rails floating. Two of those symbols stayed in the VSA, and refdrv and wldrv had them too, until the power deck showed the fault (Read power, below).
- **Kick of the hold stage.** The 16-device VSA's set stacks see opposite levels on Q and DOUT, so switching them on at the strobe puts 3 to 6 mV onto CSO and CSOB in the direction of a change of state (the 28-device VSA's was symmetric). Every decision of `make vsa_bench` at every corner was still right at 25 to 30 mV.
- **16-device VSA wrong in the macro at ff and fs.** With it the march read every 1 as 0 at ff and fs (256 wrong bits each, clean-clone `.ci/run` of commit 7eecb41), where the 28-device VSA read 16 and 0 wrong with the same ladders (clean-clone run of commit fffde24). A probed rerun of the march at ff to its third read (plain ngspice) showed that at the strobe of a 1 CSO sat at 0.32 V and CSOB at 0.77 V, and the latch still resolved CSO high: CSO rose from 0.31 to 1.05 V in the one 0.18 ns time step across the strobe edge. The likely cause is the footer node, which sits at VDD between strobes, so the pair NMOS whose gate is the higher node conducts into the lower node while the footer falls. A time-step effect was not ruled out. The block bench decides only +-30 mV, so it did not see this. The 28-device VSA is back. A block-bench case with a wide differential at a low common mode is still to be added.

## Row driver, V_BL and write driver

- **Slow word-line rise.** The 16 zero-cells of a row pass the line to DN through MNA and hang the gate charge of the next inverter on it, about 150 fF during the ramp rather than the 40 fF estimated. The rise took 4 to 7 ns. A boost (an NMOS follower and a small PMOS) now drives the first part of the rise. A copy of the divider diode stops it.
- **Boost overshoot.** With the trim segments gated from SEL, their middle node floated and the stop tripped late, so the line overshot by 0.2 to 0.55 V. The segment gates now sit on VDD. An attempt to lower the ladder by lengthening the divider diode to L = 0.5 um lowered the codes to 0.70 to 0.95 V at tt, but the stop then tripped later and the overshoot grew to 100 to 300 mV, so it was reverted.
- **Pull-down drop.** A 30 um pull-down let WL_W rise 5.2 mV with 16 x 10 uA at ff. It is now 80 um (2.7 mV).
- **V_BL replica starved.** At code 7 VBL_BIAS collapsed to 60 mV because the sink left saturation. The replica and its sink are now larger.
- **Line undershoot at enable.** With VBL_BIAS grounded while idle, the followers pulled the line to 0.87 V when the write started. VBL_BIAS is now held at VDD while idle and settles from above.

- **Second row-driver attempt.** A driver with a timed second divider in place of the latch-stopped boost cut the overshoot to 14 mV at every corner. But its t95 at ss grew to 4.3 to 5.9 ns, and the trim search found no passing code at tt, where the first driver found one. It was set aside, and the first driver is used.
- **Shared ladder with a replica follower.** A row driver built from one shared trimmed ladder per phase and an 11-device driver per row was designed from device data (NMOS and PMOS diode voltages at every corner and three temperatures, and the zero-temperature-coefficient point of nfet_01v8 at four lengths). It removed the boost overshoot (0 to 1 mV against 96 to 118 mV) and would cut the decoder to about 490 devices. Its codes missed every target: a step made of a PMOS-defined current times an NMOS segment resistance varied 2.5 to 5 times between ss and sf at 1.62 V, -40 C and ff and fs at 1.98 V, 85 C, and the NMOS diode is flat with temperature only at its zero-coefficient point, 0.91 to 0.99 V, above every window centre. A step that holds its size needs a ratio-based reference with a separate offset for the drift, which means a closed loop or a self-biased block with its own start-up bench. The driver was not adopted, and the first driver stays.
- **Weaker boost.** Halving the boost follower (MNBS 3 to 1.5 um) cut the worst overshoot from 96 to 43 mV at tt and from 108 to 75 mV at sf, but only from 118 to 92 mV at ss, where the PMOS half of the boost does the work, and t95 at ss grew from 1.24 to 1.52 ns, over the 1.5 ns allowed (row-driver bench at tt, ss and sf, plain ngspice). It was reverted.
- **Trim decode in every driver.** Each of the 32 row drivers carried its own three trim inverters. The row decoder now decodes the trim once and hands the inverted bits to every row driver, which saves 192 devices.
- **Shared ladder slows the rise at ff and fs.** With one trimmed ladder for the 16 WL_RW drivers and one for the 16 WL_W drivers, the sources of the 15 deselected rows' MND and MNDT load the shared VM, so VM lags the line and the stop latch trips early. That halved the overshoot (35 to 58 mV against 70 to 118) and kept t95 at ss at 1.26 ns, but the top code now takes 3.9 ns at ff and 4.2 ns at fs (1.0 and 0.9 before; 1.4 to 1.9 ns at codes 3 and 4), `make wldrv_bench`. A 3 um MNDT (overshoot back to 85 to 116 mV, still 2.1 ns at fs) and twice the divider current (centre up 25 mV, smaller ss and sf steps) were tried and not kept. The ladders save 180 devices. This is open.
- **Diode width against the ladder centre.** The ladder sits 90 to 110 mV above the cell's window centre at tt and 150 to 220 mV above it at ff and fs, but within 20 mV of it at ss and sf. Widening the divider diode and its stop copy from 6 to 12 and 24 um lowered every code by 25 to 50 mV a doubling at every corner, ss and sf included, and raised the overshoot to 143 and 234 mV; a stop copy wider than the diode made the ss rise fail (plain ngspice on the row-driver bench, first driver). The offset grows with VDD and temperature, because the PMOS pull-up's current does, so it needs a pull-up current that does not follow VDD. Not adopted.
- **Divider current that followed VDD.** The PMOS pull-up set the divider current, 18.6 uA at sf to 63.8 uA at ff (`make wldrv_bench`, first driver), so the codes sat 90 to 220 mV above the cell's window at tt, ff and fs and the step ran from 12 to 68 mV. The divider current now comes from a rail per phase (VP), fed by a current source in the ladder whose gate PB comes from a self-biased bias block (wlbias); the driver's MPDIV is only the switch from the rail. The way there, in plain ngspice on copies of the row-driver bench (not kept): with the 6 um diode the tt centre needed 9 to 15 uA, and the line took over 10 ns to settle into its 16 cells; the rail's 0.8 V fall when a line rises kicked PB 58 mV through the source's gate-drain capacitance, and PB took tens of ns to recover, hence 1 pF of decoupling on PB; the diode, its stop copy and the ladder were doubled to carry 40 uA at the same voltages; the latch load moved onto the rail, which took the worst tt overshoot from 102 to 87 mV; and the diode and stop copy got two fingers around a shared source, which halves the junction that the 15 deselected copies hang on VM and took t95 at ss from 1.50 to 1.45 ns. With the bias resistor's gate on VDD the rail current moved 39 to 76 % between 1.62 and 1.98 V; with it on VR, two diode drops above VSS, it moves 9 to 17 % (blk_wlbias). The current that puts codes 3 and 4 around each corner's centre differs by corner (about 20 uA at tt and sf, 26 at ss and 34 at ff with the first driver's sizes), which no single current meets: the ladder misses the centre at ss, ff and fs (below).
- **Forward-biased wells on the rail.** With the latch load's n-wells on the rail, a deselected driver, which holds ST and SY at VDD, forward-biased their drain junctions into VP. At fs, 85 C, the 15 deselected drivers put 40 uA into the WL_RW rail, and the selected line sat at 0.83 V against 0.71 V in the row-driver bench, whose idle copies carry no latch load (rowdec_check at fs, plain ngspice, device currents). The march read 256 bits wrong at ff and 184 at fs with that fault (`signoff sim signoff/citram4.toml march --corner ff` and `fs`). MPLE and MPLD now have their n-wells on VDD; rowdec_check at fs then gives 0.713 V against the bench's 0.714 V.
- **Write-1 disturb below 0.79 V at tt.** With the bias set for 40 uA, code 3 was at 0.735 V and code 4 at 0.752 V at tt. The march at code 3 read all 256 bits right, but the adjacent march at code 4 read two written 1s as 0 (`signoff sim signoff/citram4.toml adjacent --corner tt`, with the well fault above still in, which at 25 C moved the lines by a few mV). The WL_W pulse that follows a write of 1 lifts DNB towards V_WL, and inverter A trips at 0.79 V fed from VDDA (doc/cell.md), so the usable top of the tt window lies near 0.75 V, not at the 0.84 V of the stored-0 disturb limit. The bias (resistor MR 7 um long) now sets 34 to 37 uA, which puts codes 3 and 4 at 0.723 and 0.738 V at tt (`make wldrv_bench`, `signoff sim signoff/citram4.toml wlbias`). There the march at code 3 and the adjacent march at code 4 read all 256 bits right, and the trim search passes all 8 codes (`signoff sim signoff/citram4.toml march --corner tt` and `adjacent --corner tt`, one run each). The window is narrow from below too: with MR 7.5 um long (31.5 uA, codes 3 and 4 at 0.712 and 0.725 V) the adjacent march read four 0s in column 1 as 1, and with MR 8 um long (28 uA, 0.702 and 0.714 V) one 0 in column 15 (same benches, one run each). Lower was also worse for the sense bench: the sense bench at tt gave a balance of 4.8 % and a line split of 7.4 mV with codes 3 and 4 at 0.723 and 0.738 V (35 uA), 13.8 % and 8.8 mV at 0.712 and 0.725 V (31.5 uA), and 26.3 % and 10.2 mV at 0.702 and 0.714 V (28 uA), against 15.5 % and 6.4 mV at 0.735 and 0.752 V (`signoff sim signoff/citram4.toml sense --corner tt --samples 0`, one run each; the last with the well fault above still in).
- **No read at ff on the lowered ladder.** The bias that puts codes 3 and 4 below the write-1 disturb at tt puts them about 100 mV below the window centre at ff (0.664 and 0.683 V against 0.775) and 45 to 60 mV below it at fs, because one divider current serves every corner and the NMOS diode's voltage falls at the fast corners. Probed in the march at ff, code 2 (bias resistor 7.5 um long, `signoff sim signoff/citram4.toml march --corner ff` with CSO, CSOB and the lines saved, not kept), CSO and CSOB fell together from 1.87 to 1.04 V during the integration and stood about 1 mV apart at the strobe, and the lines sat 100 to 180 mV below VDDA. The adjacent march at ff then read 258 bits wrong and at fs 224 (bias resistor 8 um long, one run each); with the PMOS pull-up's higher ladder it read 224 and 207 wrong there, and the march at ff 16 (clean-clone run of commit fffde24). The standing sink and the feed carry more current at ff than the CSA's copies and mirrors can hold at a common mode, while the cell's read current at 0.65 V is too small to pull the pair apart. The ladder needs a per-corner offset (a current that tracks the NMOS threshold), or the CSA a common-mode hold that works at ff; both are corner work, and this is open.
- **Reads of the row before at fs.** In the march at fs, code 1, of the clean-clone run of commit 74381b5, row 0 read right, and rows 1, 2 and 3 returned FFFF, 5555 and AAAA against 5555, AAAA and 5555, and so on: 248 zeros read as 1 and 240 ones read as 0 (read from march.data with the bench's strobes). Before the bias (commit fffde24) the same march at fs read every bit right at code 1. A word that belongs to the row before points at the row decoder's address timing, or at the write of one row landing on two, at fs. This is not traced yet, and it is open.
- **Line split at the lower V_WL.** With codes 3 and 4 below the write-1 disturb at tt, the read current of a 0 is smaller, and BL and BLB end 8.8 mV apart at the strobe at tt against 4.5 mV with the old ladder at 0.83 V (sense bench, numbers above). The follower's loop gain of 5 to 14 dB (fvf_loop) does not hold the lines within 5 mV of each other at that current, so the row sense_line_split_typical, met before, is not met now. A feed with more loop gain is the cure; this is open.
- **REF on the replica driver.** REF driven by refdrv, the four-times driver with its own rail, came within 2.8 mV of WL_RW at tt and 13.0 mV at ss 1.5 ns after enable, against 37.1 and 105.8 mV with a row driver. But at tt the data-0 differential fell to 449.9 mV and the balance rose to 25.5 % against the 20 % allowed (`signoff sim signoff/citram4.toml sense --corner tt,ss --samples 0`, with the well fault above still in). REF keeps a row driver; matching the reference charge to a faster REF is read-timing work.
- **REF driver scaled to its load.** Copies of the row driver and its ladder scaled 2, 3 and 4 times, with the deselected-row load on their VM scaled alike, were put on REF in an exploration deck of REF and WL_RW with all 16 columns (plain ngspice, not kept). REF came within 55, 35 and 38 mV of WL_RW at ss 1.5 ns after enable, against 128 mV with the row driver, but it then settled 12 to 45 mV below WL_RW, and at fs the lag grew to 71 to 97 mV. Not adopted; REF keeps a row driver with its own ladder.
- **Previous row raised at ss.** The sequencer registers the address and raises wl_rw_en on one clock edge, and the ready gate put the enable one gate ahead of the inverted address bits, against the plan's rule. The race bench (`make rowdec_race`, back-to-back reads of every row) showed the previous row rising 27 to 45 mV at ss at every access where only addr0 changed, and 0.65 mV at tt. Two inverters now put both row enables behind the address, and no other line rises more than 0.02 mV at tt and ss.
- **Write driver settling.** The lowered line settles within 20 mV of V_BL in 4.2 to 6.5 ns on a heavy line, against 2 ns (`make wdrv_bench`, every corner and code). VBL_BIAS carries the gates of 16 drivers and itself settles about 3 ns after write_en. Widening the follower did not help. This is open.
- **V_BL levels taken from the cell bench.** doc/cell.md gave the codes as 0.20 to 0.55 V below VDDA in 50 mV steps, the cell bench's ideal source, and the generator was not compared with it. The write-driver bench gives 235 to 540 mV in steps of 5.5 to 31.6 mV (`make wdrv_bench`), and at code 3 the write ceiling margin at fs lies between 12 and 36 mV, against 61 mV at the ideal 0.35 V drop (`signoff sim signoff/citram4.toml cell --corner fs`). doc/cell.md now gives the generator's levels; the generator stays open (signoff/pending, write-path).
- **Bias wait read against an unsettled current.** The bias bench took the fast ramp's settled current from the end of a 2 us window, where it still stood 2.4 to 5.0 % above the slow ramp's, so the wait after a 100 ns ramp read 1.39 to 1.54 us (the deck before the change, plain ngspice at each corner). Taken 10 us after the start, within 0.14 % of the slow ramp's, it reads 1.57 to 1.94 us (`signoff sim signoff/citram4.toml wlbias --corner tt,ss,sf,ff,fs`).

## Read power

- **Read power metered on VDDA alone.** vsa, refdrv and wldrv drew a rail with xschem's vdd or gnd symbol, so their netlists declared `.GLOBAL VDD` and `.GLOBAL VSS`. A global node overrides every port of that name, so the macro's VDD joined the power deck's own VDD node, which feeds the bench's buffers and has no meter. The source on the macro's VDD pin carried nothing, and read_power gave 117.02 uW, the VDDA part alone (clean-clone run of commit 0e7182d). With the rails drawn on the ports, the same deck gives 470.40 uW at tt, 196.42 uA on VDD and 64.91 uA on VDDA (`signoff sim signoff/citram4.toml power --corner tt`, commit ae032e4). The power bench now fails when the macro's VDD pin carries less than 1 uA over the reads.
- **Replica driver four times a row driver.** refdrv drives the sink gates (SBN) for the whole of sense_en. It was the four-times driver once tried on REF, with a 140 uA divider. A copy of the power deck with 0 V meters on each block's supply (tt, code 3) gave 84.9 uA for it out of 258 uA. SBN carries only the 34 sink gates, about 115 fF, and no DC current. At the row driver's sizes refdrv draws 29.5 uA and read power falls to 368.42 uW (`signoff sim signoff/citram4.toml power --corner tt`). Its 80 um pull-down then cost 7 uA in gate charge; at 8 um the deck gives 360.50 uW. With the row driver's pull-down the march at tt read six 0s in column 5 as 1. The same march with CSO and CSOB of every column saved (plain ngspice in the run folder, same program) gave column 5 the full differential of a stored 1 (-614 to -628 mV) in six of its eight even rows of the inverse pass, and +198 and +259 mV in the other two, so those cells still held the 1 of the first pass. That points at the write of 0 over 1 in that column, not at the read.
- **Standing sinks halved.** The line sinks and the replica's two sinks went from 0.42/1 to 0.42/2 um, which gives 339.95 uW, 134.43 uA on VDD and 54.43 uA on VDDA (`signoff sim signoff/citram4.toml power --corner tt`). The same deck with device bypass off and steps of at most 0.2 ns (see 'Held cells flipped inside one time step') gives 338.04 uW, 133.06 and 54.74 uA. The follower loop keeps 66.8 to 116.1 degrees of phase margin, but a read-current step now settles in 6.4 to 7.6 ns against 3.6 to 5.5 (fvf_loop), and the tt lines split 12.06 mV at the strobe against 8.53.
- **Shorter start pulse.** With the two delay stages that set BST at L 0.35 um instead of 0.7 the pulse halves, and the power deck's VDDA current doubled to 133.1 uA (477.99 uW), so the pulse stays. The start pulse pulls every feed gate and SBP low while the holders still hold the lines, and the feeds, sensing devices and CSA copies then conduct about 1 pC a read from VDDA, about 25 uA. Not traced further.
- **Quarter-current replica driver.** Ladder, rail source, diode and detector at a quarter of the row driver's widths, with the latch load at L 4 um, overshot to 0.97 V and settled 40 mV above the read code, and the power deck gave 395.71 uW. Not adopted; the latch load needs its own sizing at that current.
- **Meters moved the bias.** The first copies of the power deck with 0 V meters on the block supplies solved their operating point through gmin stepping, which left PB at 0.49 V drifting to 0.76 V over the run against 0.650 V settled, and gave 279.73 uW for the circuit that the plain deck measures at 368.42 uW. With `.nodeset v(xmacro.pb)` and `itl1=1000` the metered copy holds PB at 0.64 to 0.65 V and its figures add up to the plain deck's. The plain macro decks reach 0.650 V without the guess (PB saved in a rerun of the power deck), but nothing in them checks it.

## VDD detector

- **Early release and 1 mA of standby current.** The first detector drove the REFSET pull-up from the wrong phase and mixed READY with READY_N in the preset NOR, so the pull-up and pull-down fought. Once that was fixed, a single NMOS diode released at 0.75 to 1.03 V. A sense node loaded only by leakage released anywhere from 0.75 to 1.9 V, following temperature. A matched pair of diodes at VDD/2 either never released or released at once, depending on the detector's leakage against its load at low supply. The detector now divides VDD with a wide diode over a stack of ten long sinks. Its PMOS load switches off once released, which gives the hysteresis, and an NMOS hold-down keeps READY low at low supply. It releases at 1.06 to 1.43 V over the corners (por bench).
- **Reference cells not preset at sf, -40 C.** With REFSET at VDD the reference latch can sit between its states during the ramp, RN one threshold below RNB, and only the REFSET edge at release kicked it the right way. At sf, -40 C all 16 cells ended with RN low. The reference cell now has one more NMOS that pulls RNB low while REFSET is high. It is off in every read. The kick dummy cannot carry it, because its REFSET sits on VDDA, so the dummy became a leaf of its own (refdummy) without it.

## Logic and tools

- **Row-driver deck refused by signoff.** The drift pass switched the deck to 25 C with `option temp`, and signoff refuses a deck that runs at another temperature than its corner's, so every row of that bench had no value. The drift pass now runs only in the make target (`.csparam drift=1`), and the drift row is a make-target figure.

- **Whole-macro march too slow.** The first march at tt ran for over 50 CPU minutes without finishing. ngspice had picked its SPARSE 1.3 solver, and the XSPICE bridges of the co-simulation made it cut trtol to 1 for the whole circuit. The macro decks now set `.option klu` and `set xtrtol=7`, save only the nodes that the measures use, and print every 1 ns. A 100 ns stretch then took 85 s instead of 116 s with KLU alone. A whole march still takes about 35 to 45 CPU minutes, against the 12 minutes budgeted.
- **Macro runs killed for memory.** A whole-macro deck holds about 3.3 GB in ngspice, about 0.7 MB a kit device, whatever the solver or the saved nodes. The first full sign-off run started eight of them at once on a 23 GB machine, and the kernel killed five. A macro run now waits for one of a fixed number of slots (90% of the memory at 3.4 GB a run, six here).
- **Trim result moved with the time step.** At tt the trim search of the first cut passed code 1 with a 50 ps step and code 0 with 0.1 ns. The margins there were close to the numerical error, so the trim kept 50 ps. With the latch VSA, a trim at tt with the step capped at 0.1 ns failed code 1 because its first read of a 0 flipped the cell (DN rose to VDD during the read), while 50 ps and 20 ps both passed codes 0 and 1 (plain ngspice on the trim deck). Code 1 sat at the read-disturb limit at tt, and a 0.2 ns cap failed every code. With the second read path the margins are wide, and 100 ps and 50 ps give the same failure counts at codes 2 and 5 at tt and ss (plain ngspice on the trim deck), so the trim now steps at 100 ps, which saves about a third of its time.

- **Line-drop measure voided every macro run.** ngspice's `max()` takes two arguments, so the march's line `max(w0, ..., w15)` was an error, and the bench, which treats any ngspice error as a failed run, printed no figure for march and adjacent. The largest far-end rise is now kept row by row.
- **Sign-off run past its time limit.** With six macro runs at once (the memory allows no more), a march at tt took about 57 minutes in the clean-clone run above, and the whole run was heading past 120 minutes. The clock's pulse source set a breakpoint at each 0.1 ns ramp, every 2.5 ns. A sine into the same kit buffer gives the same sharp edge at the buffer's output and sets no breakpoints. Over the first 400 ns of the march at tt that cut the transient iterations from 18,852 to 13,867 (plain ngspice on the march deck). A digital d_osc clock cut them to 10,864, but the Icarus shim then reported time reversal, since the analog side stepped back after the sequencer had moved on, so it is not used. Looser vntol and abstol gave 13,541, no gain, and were dropped. With the sine clock the clean-clone run of commit 260608a still had not finished after 100 minutes: six marches at once took about 52 minutes each, the ten marches and adjacent runs need two such waves, and each of the 30 sense samples spends about 10 minutes, most of it in its own trim search. This is open. The macro needs fewer devices (the 33 row dividers alone are a quarter of them) or the benches a cheaper deck.
- **Cutting the sign-off run.** Each kit device carries its own copy of the 48 binned models of its subcircuit, about 0.8 MB, so a macro deck is memory-bound at some 25 ms an iteration. Three changes cut it. (1) Device bypass (`.option bypass=1`) took the first 400 ns of the march from 472 s to 401 s with seven runs at once, and gave the same trim codes and failure counts at every code; it is off again (next entry). (2) The sequencer's clock and reset are a digital d_source, and the sequencer is Verilated into a d_cosim library: Verilator's shim keeps no time of its own, so the rollback that stopped Icarus does no harm. That took the same 400 ns from 15,135 to 10,779 transient iterations. (3) The trim search stops at the first failing code above a pass, three codes at tt instead of eight. Tried and dropped: Gear integration (19,468 iterations, 944 rejected steps), a 0.25 ns step cap (16,840), trapezoid damping xmu=0.3 (15,781), and gminsteps=0, which cut a trim code's operating point from 4,623 to 385 iterations but left the macro at ss, -40 C on a failed source stepping and a transient operating point, after which the read program never ran.
- **Held cells flipped inside one time step.** The march at tt, with the replica driver at the row driver's sizes and the sinks at L 2 um, read five stored 1s in column 11 as 0, in rows 0, 6, 8, 10 and 12 (`signoff sim signoff/citram4.toml march --corner tt`). A copy of the deck with that column's cells saved showed the writes right: the five cells lost their 1 together at 575 ns, when WL_W rose for the write of a 0 to row 13, inside one step of 0.48 ns, while rows 2 and 4, in the same state, kept theirs. Each of them held DNB low through an NMOS with 1.4 V on its gate, so nothing in the circuit flips it there. The same copy with device bypass off kept every cell, and the other line dipped 24 mV at that edge instead of 214. With bypass off the march still read two 1s of row 2 as 0: cells in columns 1 and 3 of row 2, written with the 1 they already held, flipped at 135.6 ns inside one 0.5 ns step of the WL_W phase, while column 5 in the same state did not. Copies of the first 145 ns with that step capped at 0.2 ns or at 0.1 ns, or with xtrtol 1, kept every cell; the 0.2 ns cap took 72 s against 58 s. The sense bench at sf had the same kind of fault: with bypass on, its trim search picked code 1 with both lines 1.5 V down; with bypass off it picked code 3 with the lines 45.6 mV down. The march of commit ae032e4, with the four-times replica driver, read one 1 as 0 at tt with bypass off and the 1 ns cap (column 1 of row 0 in the inverse pass, not probed), where it had read none with bypass on. Every deck now runs with bypass off, and the march, access and power decks step at most 0.2 ns. The march at tt then reads every bit right at code 3 and the adjacent march at code 4 (`signoff sim signoff/citram4.toml march --corner tt`, and `adjacent`); the march took 1,300 CPU-seconds against 1,104 with the 1 ns cap, both with bypass off and runs beside it.
- **Sense samples past their time limit.** In the clean-clone `.ci/run` of commit 3b89323, with device bypass off, every sense sample at sf that had started was stopped at the bench's 30-minute limit inside its nominal trim search, and the run was heading past 120 minutes. At sf no code passes (the march's search there passed none either), so the search runs all eight codes at about 3.5 CPU-minutes each with eight runs at once, and every sample repeats the same search with mismatch off. An ss sample took 7.6 to 9.0 CPU-minutes. The samples of a corner now share one nominal search: the first to reach it runs it and the others wait for its result, kept in the signoff run's own folder (`signoff sim signoff/citram4.toml sense --corner tt --samples 2` ran one search for its three runs and gave the nominal figures unchanged). A cheaper search is not built. In the clean-clone run of commit 71de542 the first sf sample ran the shared search for 30 minutes beside the macro runs and was stopped at the bench's limit with it unfinished, so the waiting samples were stopped too and the next sample began the search again; the run was stopped by hand after 90 minutes. The sense bench's limit is now 60 minutes, so that the sample that runs the search has the search's time as well as its own.

- **Leakage bench stopped by a lint warning.** In the clean-clone run of commit 9e5ef2d the leakage bench, the only one whose program makes no request (ACCESSES = 0), failed: Verilator's UNSIGNED warning on the then constant comparison `32'(index) < ACCESSES` is fatal by default, so the d_cosim library was never built. The comparison is now signed, and `make test` lints the program with -Wall in its three settings (march, read and idle).

- **Planted sequencer fault could not be told from a clean run.** The fault's `says` string was `failures = `, which the clean phase bench prints too (`failures = 0`), so the faults check of that clean-clone run failed. `make seq-bench` now ends a failed bench with the line `phase bench: checks failed`, and the fault looks for that line; with the patch applied it prints `failures = 7` and the line, and the clean bench prints neither.

- **Icarus limits.** vvp 13 crashes while loading a queue local to an automatic task, and Icarus has no unpacked array parameters. The phase bench keeps counts instead of queues, and the phase table is a function with a case statement.
- **d_cosim paths.** `sim_args` is taken literally, with no environment variables, and ngspice lowercases it. A missing .vvp gives only a warning and leaves the outputs low. The benches copy the compiled program into the run folder under a lowercase name, and the demo deck fails when any measure is missing.
- **Schematic generator dropped ports.** `scripts/mksch.py` split each table line into at most nine fields, so a long `port` line merged its last names into one. Port lines are now split in full.
- **ngspice control language.** A vector made with `let` disappears at the next `reset` or analysis, `$name-0.05` is read as one variable name, and `let x = a > b` writes to a file named `b`. The decks keep values in `set` variables, put spaces around operators, and use `gt` and `lt`.
