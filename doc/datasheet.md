# citram4 datasheet

citram4 is a 16-word by 16-bit static RAM for SKY130, supplied from 1.62 to 1.98 V over -40 to 85 C. It is driven by its own sequencer (citram4_seq) from a 200 MHz clock, one access every 40 ns. This page describes the first cut on transistors. No figure here is from a layout. The results and the runs that made them are in the README, and every figure not met is in `signoff/pending`.

## Pins of the macro

| pin | direction | function |
|---|---|---|
| VDD | supply | periphery, 1.62 to 1.98 V |
| VDDA | supply | array, through the bit-line bias and the write drivers; tie to VDD |
| VSS | ground | |
| addr[3:0] | input | row, held through the access |
| din[15:0] | input | write data, held through the write |
| dout[15:0] | output | read data, held in the VSA latches until the next read; loads up to 20 fF and a buffer input |
| wl_rw_en, wl_w_en, ref_en | input | word-line and REF phase enables, gated by ready inside the macro |
| sense_en, sae | input | sensing bias and CSA; VSA strobe (delayed about 1.5 ns inside each slice) |
| write_en | input | write drivers, gated by ready |
| ref_preset | input | drives REFSET to VDD with REF low, re-presetting the reference row |
| trim_wl[2:0] | input | static V_WL code, higher code gives a higher V_WL |
| trim_bl[2:0] | input | static V_BL code, higher code gives a lower V_BL; the design code is 3 |
| ready | output | high once the VDD detector has released REFSET |

All inputs are 1.8 V CMOS levels.

## Pins of the sequencer

| pin | direction | function |
|---|---|---|
| clk | input | 200 MHz |
| rst_n | input | asynchronous reset, low; released synchronously to clk by the user |
| req, we | input | request and write select, sampled with addr_in and din_in on each rising edge that ends a clock in which busy is low |
| addr_in[3:0], din_in[15:0] | input | address and write data |
| busy | output | high from reset until the first reference preset has ended, and during clocks 0 to 6 of every access |
| dout_valid | output | one-clock strobe, 15 to 20 ns after the start of a read |
| ready | input | from the macro, through a two-stage synchroniser |

A request while busy is high is ignored, not queued. busy is low in the last clock of an access, so a request held high is taken on the 40 ns edge and accesses run back to back at 25 MHz.

## Access phases

Edges in ns from the clock edge that starts the access. Each sits on the 5 ns grid.

| edge | read | write |
|---|---|---|
| 0 | addr registered, wl_rw_en, ref_en, sense_en high | addr and din registered, write_en high |
| 5 | ref_en low (end of T1) | wl_rw_en high |
| 10 | wl_rw_en low (end of T2), sae high | |
| 15 | sense_en, sae low, dout_valid high | wl_rw_en low |
| 20 | ref_preset high | wl_w_en high |
| 25 | ref_preset low | |
| 30 | | wl_w_en, write_en low |

## Production trim

A die's codes are found at 25 C and at the die's own supply, then frozen. Hold trim_bl at the design code 3. Step trim_wl up from code 0. At each code, preset the reference row, write both values over both values, read each back (a 0 twice, for read disturb), and check two half-selected cells. Reads fail below the window and disturbs above it, so stop at the first failing code above a passing one. Take the centre of that run of passing codes, the lower of the two middle codes when the run is even. With no passing code the whole ladder is swept and the die fails trim. A code frozen at 25 C does not hold a typical die at 1.62 V and -40 C: trimmed at 25 C and 1.62 V (code 1), the sense bench at -40 C reads a stored 0 as 1 (README, Results). The benches run this same search (`scripts/citram4_bench.py`, program `TRIM_PROGRAM`) at 25 C before their own test.

## Operation notes

- After power-up the VDD detector holds REFSET at VDD until the supply passes about 1.2 V (0.9 to 1.55 V over corners), so every reference cell presets with RN high. The sequencer holds its outputs low until ready has passed its synchroniser, then pulses ref_preset once.
- The bit lines sit at VDDA in standby. While sensing they sit 50 to 150 mV lower, so the first cut does not meet the rule that they stay within 5 mV of standby.
- The sensing bias, with the replica line that sets the standing sinks, is on for the whole of sense_en, 15 ns of each read. No current flows into the V_WL dividers, the V_BL generator or the sensing bias between accesses.
- Reads at 25 MHz draw 338.04 uW from VDD and VDDA together at tt, 1.8 V and 25 C, sequencer excluded, each dout loaded by 20 fF and a buffer input (power bench, schematic). That is above the 300 uW limit (signoff/pending).
- The row drivers' current bias (wlbias) runs whenever VDD is up and draws 1.3 to 1.7 uA from VDD, nothing from VDDA (blk_wlbias, schematic, every corner). Its output is within 5 % of its settled value no later than 0.20 us after the end of a 10 us supply ramp, and 1.57 to 1.94 us after the end of a 100 ns ramp, with the settled value taken 10 us after the start of the ramp, where it is within 0.14 % of the slow ramp's. An access in that time gets a divider current up to 3.8 to 5.6 times the nominal one, so the first access should wait 2 us after a fast ramp.
- V_BL at code 0 to 7 (write-driver bench, schematic, 7 to 8.5 ns after write_en): BL 305 to 455 mV below VDDA at tt, 235 to 330 mV at ss, 236 to 322 mV at sf, 398 to 540 mV at ff and 380 to 528 mV at fs (`make wdrv_bench`).
- V_WL at code 0 to 7 (row-driver bench, schematic): 0.678 to 0.783 V at tt, 0.754 to 0.837 V at ss, 0.690 to 0.771 V at sf, 0.611 to 0.737 V at ff and 0.680 to 0.816 V at fs (`make wldrv_bench`). The divider current is 34 to 37 uA and moves 9 to 17 % between 1.62 and 1.98 V at one process and temperature (blk_wlbias).
