# Cell sizing

The cell is two cross-coupled inverters with no access devices. Inverter A (MPA, MNA) drives DN from BLB and WL_RW, inverter B (MPB, MNB) drives DNB from BL and WL_W. A stored 0 has DN low. The device table is `xschem/cell4t.dev`.

| device | W/L (um) | why |
|---|---|---|
| MPA, MPB | 0.42 / 0.15 | the shortest PMOS has the lowest threshold (about 0.94 V at ss, -40 C, against 1.0 to 1.1 V for longer ones), so the high node still follows a bit line lowered by 0.35 V |
| MNA, MNB | 0.84 / 0.5 | L = 0.5 um sits in the kit's reverse short-channel dip, 140 mV below L = 0.15 um at ss, which raises the write ceiling; twice the PMOS width keeps the NMOS stronger and the trip point low |

We chose these sizes from plain ngspice sweeps of four NMOS and four PMOS sizes with bit-line drops from 0.2 to 0.9 V at the five corners. Those sweeps were exploration and are not kept as project runs. With a minimum-length NMOS the cell never wrote at ss: the lowered bit line could not pull the high node down through a subthreshold PMOS, and the pass NMOS then held the low node at about 0.4 V.

## Figures

The cell bench (`benches/cell.sp`) drives one cell4t with 0.5 ns word-line edges. It uses a kit-device copy of inverter B for the static trip points and an NMOS of the cell's size for the threshold. Definitions:

- trip point: the input at which inverter B's output equals its input, fed from VDDA - 50 mV or from V_BL.
- write ceiling margin: V_BL - Vtn - trip, with Vtn taken at 100 nA x W/L with the source at the trip point and the gate at V_BL.
- write limit: the lowest V_WL, in 10 mV steps, that flips a stored 0 with a 10 ns WL_RW pulse and BL lowered by 0.35 V.
- disturb limit: the highest V_WL that leaves a stored 0 in place with BL at VDDA - 50 mV for 10 ns.
- reach headroom: VDD - Vtn(body), with the source at the window centre, less the window centre. This is the most that an NMOS pull-up can give.
- read current: BL current of a stored 0 at the window centre.

Every figure below comes from `signoff sim signoff/citram4.toml cell --corner CORNER`, on the schematic, once at each corner.

| figure | tt 1.8 V 25 C | ss 1.62 V -40 C | sf 1.62 V -40 C | ff 1.98 V 85 C | fs 1.98 V 85 C |
|---|---|---|---|---|---|
| trip point fed from VDDA - 50 mV (V) | 0.792 | 0.673 | 0.602 | 0.912 | 0.965 |
| trip point fed from V_BL, BL 0.35 V down (V) | 0.654 | 0.531 | 0.462 | 0.777 | 0.833 |
| write ceiling margin, BL 0.35 V down (mV) | 91 | -23 | 126 | 195 | 61 |
| write ceiling margin, BL 0.20 / 0.55 V down (mV) | 158 / 3 | 47 / -121 | 197 / 27 | 266 / 101 | 134 / -36 |
| write limit (V) | 0.64 | 0.79 | 0.70 | 0.70 | 0.72 |
| disturb limit (V) | 0.93 | 0.89 | 0.77 | 0.85 | 0.88 |
| window (mV) | 290 | 100 | 70 | 150 | 160 |
| window centre (V) | 0.785 | 0.84 | 0.735 | 0.775 | 0.80 |
| reach headroom (mV) | 287 | -34 | 156 | 547 | 450 |
| read current at the centre (uA) | 5.6 | 0.36 | 0.31 | 8.2 | 5.3 |
| half-select: stored 0 held with BL 0.55 V down (V across the latch) | 1.25 | 1.07 | 1.07 | 1.42 | 1.42 |

## Window at the sensing level

The read path holds both lines at the same sensing level, 40 to 70 mV below VDDA, and the row driver overshoots by 70 to 120 mV. The cell bench therefore also measures the disturb limit with both lines 60 mV below VDDA and a word line that rises 100 mV past V_WL and settles over 1.5 ns, every line driven through 5 kohm and 40 fF (the held line's output impedance and a bit line's load). The limits above are measured through the same impedances, which lowered the tt disturb limit from 0.93 to 0.84 V against the first figures. From `signoff sim signoff/citram4.toml cell --corner C` on the schematic:

| figure | tt | ss | sf | ff | fs |
|---|---|---|---|---|---|
| write limit (V) | 0.64 | 0.79 | 0.70 | 0.69 | 0.71 |
| disturb limit, BL 50 mV below VDDA, BLB at VDDA (V) | 0.84 | 0.89 | 0.77 | 0.82 | 0.86 |
| window (mV) | 200 | 100 | 70 | 130 | 150 |
| disturb limit, both lines at the sensing level, overshoot 100 mV (V) | 1.27 | 0.82 | 0.70 | 0.79 | 0.85 |
| window at the sensing level (mV) | 630 | 30 | 0 | 100 | 140 |

A line held alone below its partner is what disturbs a stored 0, so holding both lines at one level raises the tt disturb limit a long way. At ss and sf the overshoot takes what is left of the window, which is why the trim search finds no code there.

## V_BL design code

The cell bench drives BL from an ideal source 0.20 + 0.05 x code V below VDDA, so its figures at BL 0.20, 0.35 and 0.55 V down stand for codes 0, 3 and 7 of that ideal source, not of the V_BL generator. The write-driver bench (`make wdrv_bench`, benches/blk_wdrv.sp, schematic) runs the generator with 16 write drivers on its bias, the line under test loaded by 16 cells, the reference cell and 16 fF, and each other line by 60 fF. It prints how far BL sits below VDDA 7 to 8.5 ns after write_en rises, inside the WL_RW pulse:

| code | tt (mV) | ss (mV) | sf (mV) | ff (mV) | fs (mV) |
|---|---|---|---|---|---|
| 0 | 305 | 235 | 236 | 398 | 380 |
| 1 | 328 | 252 | 253 | 416 | 398 |
| 2 | 356 | 272 | 272 | 438 | 421 |
| 3 | 375 | 284 | 283 | 455 | 438 |
| 4 | 406 | 304 | 300 | 484 | 469 |
| 5 | 423 | 313 | 308 | 501 | 487 |
| 6 | 442 | 324 | 317 | 523 | 510 |
| 7 | 455 | 330 | 322 | 540 | 528 |

The steps are 13.6 to 30.9 mV at tt, 5.5 to 20.4 mV at ss and sf, and 16.9 to 31.6 mV at ff and fs. TRIMBL0, 1 and 2 alone add 23, 50 and 101 mV at tt and 17, 36 and 64 mV at sf. The generator misses the range that the cell bench assumes and its steps shrink at the cold corners (signoff/pending, write-path).

We use code 3. In the cell bench a larger drop widens the window at tt, ff and fs, but the write ceiling falls by about 23 mV for each 50 mV of drop at every corner. The sf window stays at about 70 mV whatever the drop. The cell bench prints the ceiling margin at every 50 mV of drop from 0.20 to 0.55 V (`signoff sim signoff/citram4.toml cell --corner C`). The generator's code 3 falls between two of those drops, so its margin lies between theirs:

| corner | code 3 drop (mV) | bench drops either side (V) | ceiling margin there (mV) |
|---|---|---|---|
| tt | 375 | 0.35 / 0.40 | 91 / 69 |
| ss | 284 | 0.25 / 0.30 | 25 / 1 |
| sf | 283 | 0.25 / 0.30 | 174 / 150 |
| ff | 455 | 0.45 / 0.50 | 147 / 124 |
| fs | 438 | 0.40 / 0.45 | 36 / 12 |

So code 3 keeps at least 69 mV of ceiling margin at tt, sf and ff, but only 12 to 36 mV at fs and 1 to 25 mV at ss, against the 100 mV asked for. The write limit and the window are measured only at a 0.35 V drop. The half-select figure, at 0.55 V down, covers the generator's lowest line, 0.540 V down at ff code 7.

## Constraints not met

The cell constraints are not all met at ss, sf and fs. The figures and the compromise are in doc/failures.md:
- the write ceiling margin at ss is -23 mV at a 0.35 V drop and 1 to 25 mV at the generator's code 3, and at fs 12 to 36 mV there, against the required +100 mV;
- the reach headroom at ss is -34 mV against the required +150 mV, so no NMOS pull-up can reach the ss window centre;
- the ss and sf windows (100 and 70 mV) are below the 150 mV that the budget allows at the worst corner, and far below the 190 mV full error sum.

The cell still writes at ss in the bench, because the write limit (0.79 V) lies below the disturb limit (0.89 V). The flip there relies on the high node following BL down dynamically within the 10 ns pulse, so the static ceiling understates what the cell does.
