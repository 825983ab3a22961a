#!/usr/bin/env python3
"""Trim search and macro benches of citram4, run as signoff command benches."""
import argparse
import fcntl
import os
import time
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 40.0
PIN_DELAY_NS = 0.3          # sequencer flop and kit buffer, from the cosim demo
EDGE_NS = 0.1
DESIGN_BL_CODE = 3
STDCELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")

# PHASE TABLE
# Clock edges in ns from the start of an access, as the sequencer registers them.
READ_PHASES = {"wl_rw_en": (0, 10), "ref_en": (0, 5), "sense_en": (0, 15), "sae": (10, 15),
               "ref_preset": (20, 25)}
WRITE_PHASES = {"write_en": (0, 30), "wl_rw_en": (5, 15), "wl_w_en": (20, 30)}
CONTROLS = ["wl_rw_en", "wl_w_en", "ref_en", "sense_en", "sae", "write_en", "ref_preset", "din"]

# Trim program: both values written over both values, a second read of a 0 for
# read disturb, and half-selected rows 1 (holding 0) and 2 (holding 1).
TRIM_PROGRAM = [("W", 1), ("R", 1), ("W", 1), ("R", 1), ("W", 0), ("R", 0), ("R", 0), ("W", 0), ("R", 0)]
HALF_SELECTED = {1: 0, 2: 1}


class BenchError(RuntimeError):
    pass


def parse_figures(text):
    """Figures printed as 'name = number'; a garbled value is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise BenchError(f"unparsed figure line: {line.strip()}") from error
    return figures


def pick_code(passes):
    """Centre of the first run of passing codes, the lower middle when the run is even.

    The trim search steps the code up from 0 and stops at the first failing code above
    a pass, as a production trim does: reads fail below the window and disturbs above
    it. So passes holds codes 0 to N in order, all 8 when no code passed."""
    codes = sorted(passes)
    if not codes or codes != list(range(len(codes))) or len(codes) > 8:
        raise BenchError(f"trim search must report codes 0 to N in order, got {codes}")
    window = []
    for code in codes:
        if passes[code]:
            window.append(code)
        elif window:
            break
    if not window:
        if len(codes) != 8:
            raise BenchError(f"trim search stopped at code {codes[-1]} before any code passed")
        raise BenchError("no V_WL code passes")
    if len(codes) < 8 and codes[-1] != window[-1] + 1:
        raise BenchError(f"trim search stopped at code {codes[-1]}, not at the first failure above the window")
    return window[(len(window) - 1) // 2], window


def fallback_code(failures):
    """Code with the fewest trim failures, the one nearer the ladder's middle on a tie."""
    return min(range(8), key=lambda code: (failures[code], abs(code - 3.5), code))


def access_waves(program, start_ns):
    """Piecewise-linear control waves for a list of ('W', bit) and ('R', bit) accesses."""
    levels = {name: [] for name in CONTROLS}
    for index, (kind, bit) in enumerate(program):
        base = start_ns + index * PERIOD_NS + PIN_DELAY_NS
        phases = WRITE_PHASES if kind == "W" else READ_PHASES
        for name, (rise, fall) in phases.items():
            levels[name].append((base + rise, base + fall))
        if kind == "W":
            levels["din"].append((base, base + PERIOD_NS) if bit else None)
    waves = {}
    for name, pulses in levels.items():
        points = ["0 0"]
        for pulse in pulses:
            if pulse is None:
                continue
            rise, fall = pulse
            points += [f"{rise:.3f}n 0", f"{rise + EDGE_NS:.3f}n {{vdd}}",
                       f"{fall:.3f}n {{vdd}}", f"{fall + EDGE_NS:.3f}n 0"]
        waves[name] = points
    return waves


def read_strobes(program, start_ns):
    """Times at which a read's dout is sampled, with the expected bit."""
    return [(start_ns + index * PERIOD_NS + 30.0, bit)
            for index, (kind, bit) in enumerate(program) if kind == "R"]


# Reference re-preset (design review L2): the reference cell starts flipped and no
# preset precedes the program. The first read may fail; its own ref_preset phase
# must restore the reference, so the second read is judged.
REPRESET_PROGRAM = [("W", 1), ("R", None), ("R", 1), ("W", 0), ("R", 0)]


def code_params(code, prefix):
    return " ".join(f"{prefix}{bit}={(code >> bit) & 1}" for bit in range(3))


def buffered_sources(waves):
    lines = []
    for name, points in waves.items():
        lines.append(f"v{name} {name}_src 0 pwl({' '.join(points)})")
        lines.append(f"xb{name} {name}_src VSS VSS VDD VDD {name} sky130_fd_sc_hd__buf_2")
    return lines


def slice_sources(waves):
    """Supplies with 0.5 ohm of wire, controls through kit buffers and the trim pins of a slice deck."""
    lines = [
        "",
        "* SUPPLIES",
        "vvdd vdd_src 0 {vdd}",
        "rvdd vdd_src VDD 0.5",
        "vvdda vdda_src 0 {vdd}",
        "rvdda vdda_src VDDA 0.5",
        "vvss VSS 0 0",
        "",
        "* CONTROLS THROUGH KIT BUFFERS",
    ]
    lines += buffered_sources(waves)
    lines += [f"v{pin}{bit} {pin}{bit} VSS {{{pin}{bit}*vdd}}" for pin in ("tw", "tb") for bit in range(3)]
    return lines


def trim_deck(header, netlist, vdd, program=TRIM_PROGRAM, preset_ns=5.0, codes=range(8), flipped_reference=False):
    start = (preset_ns or 0.0) + 10.0
    waves = access_waves(program, start)
    if preset_ns is not None:
        # ref_preset once before the first access, as the sequencer does after reset
        waves["ref_preset"] = ["0 0", f"{preset_ns:.3f}n 0", f"{preset_ns + EDGE_NS:.3f}n {{vdd}}",
                               f"{preset_ns + 5:.3f}n {{vdd}}", f"{preset_ns + 5 + EDGE_NS:.3f}n 0"] + \
            waves["ref_preset"][1:]
    stop = start + len(program) * PERIOD_NS
    strobes = read_strobes(program, start)
    grounded = " ".join(["VSS"] * 15)
    lines = [
        "* citram4 trim search: one slice with its row drivers at every V_WL code, 25 C",
        SOLVER_OPTIONS,
        f".include {header}",
        ".temp 25",
        f".include {netlist}",
        f".include {ROOT}/spice/slice.sp",
        f".include {STDCELLS}",
        f".param {code_params(0, 'tw')} {code_params(DESIGN_BL_CODE, 'tb')}",
    ]
    lines += slice_sources(waves)
    lines += [
        "",
        "* ROW DRIVERS OF ROW 0 AND REF; THE OTHER ROWS ARE HELD LOW BY THEIR DESELECTED DRIVERS",
        "xwlrw VDD VDD wl_rw_en tw0 tw1 tw2 wlrw0 VDD VSS wldrv",
        "xwlw VDD VDD wl_w_en tw0 tw1 tw2 wlw0 VDD VSS wldrv",
        "xwlref VDD VDD ref_en tw0 tw1 tw2 ref VDD VSS wldrv",
        "xvblgen tb0 tb1 tb2 write_en vbl_bias VDD VSS vblgen",
        "xwdrv din write_en vbl_bias bl blb VDD VDDA VSS wdrv",
        "xvddet VDD VSS ref_preset refset ready vddet",
        f"xslice bl blb wlrw0 {grounded} wlw0 {grounded} ref refset sense_en sae write_en dout VDD VDDA VSS slice",
        "cdout dout VSS 20f",
        "xbdout dout VSS VSS VDD VDD dout_next sky130_fd_sc_hd__buf_2",
        "",
        "* STARTING DATA",
        ".ic v(xslice.xcell0.dn)=0",
    ]
    for row, bit in HALF_SELECTED.items():
        lines.append(f".ic v(xslice.xcell{row}.dn)={bit * vdd:g} v(xslice.xcell{row}.dnb)={(1 - bit) * vdd:g}")
    if flipped_reference:
        # a reference cell knocked over, as a trim sweep above the disturb limit can do
        lines.append(f".ic v(xslice.xref.rn)=0 v(xslice.xref.rnb)={vdd:g}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save dout VDD " + " ".join(f"xslice.xcell{row}.dn xslice.xcell{row}.dnb" for row in HALF_SELECTED),
        "set trim_passed = 0",
        "foreach code " + " ".join(str(code) for code in codes),
    ]
    for bit in range(3):
        lines.append(f"  let b{bit} = floor($code / {1 << bit}) - 2 * floor($code / {2 << bit})")
        lines.append(f"  alterparam tw{bit} = $&b{bit}")
    lines += ["  reset", f"  tran 50p {stop:.1f}n", "  let bad = 0", "  let vmid = v(VDD)[0] / 2"]
    for index, (time_ns, bit) in enumerate(strobes):
        lines.append(f"  meas tran r{index} find v(dout) at={time_ns:.1f}n")
        if bit is None:
            continue
        compare = "lt" if bit else "gt"
        lines.append(f"  if r{index} {compare} vmid")
        lines.append("    let bad = bad + 1")
        lines.append("  end")
    for row, bit in HALF_SELECTED.items():
        lines.append(f"  let keep{row} = v(xslice.xcell{row}.dn)[length(v(xslice.xcell{row}.dn)) - 1]"
                     f" - v(xslice.xcell{row}.dnb)[length(v(xslice.xcell{row}.dnb)) - 1]")
        compare = "lt" if bit else "gt"
        lines.append(f"  if keep{row} {compare} 0")
        lines.append("    let bad = bad + 1")
        lines.append("  end")
    # the first failing code above a pass ends the search; a set variable outlives reset
    lines += ["  echo \"trim_failures_code$code = $&bad\"",
              "  if bad gt 0", "    if $trim_passed eq 1", "      break", "    end", "  else", "    set trim_passed = 1",
              "  end", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MACRO BENCHES
# The sequencer and its request table run in Icarus through d_cosim; every
# macro input comes through a kit buffer, and each dout drives 20 fF and a buffer.
CLOCK_NS = 5.0
RESET_NS = 12.0
SEQ_OUTPUTS = (["busy", "dout_valid", "wl_rw_en", "wl_w_en", "ref_en", "sense_en", "sae", "write_en", "ref_preset"]
               + [f"addr{bit}" for bit in (3, 2, 1, 0)] + [f"din{bit}" for bit in range(15, -1, -1)])
MACRO_PINS = {"busy": None, "dout_valid": None, "wl_rw_en": "WL_RW_EN", "wl_w_en": "WL_W_EN", "ref_en": "REF_EN",
              "sense_en": "SENSE_EN", "sae": "SAE", "write_en": "WRITE_EN", "ref_preset": "REF_PRESET"}
CHECKER = [0xAAAA if row % 2 == 0 else 0x5555 for row in range(16)]


def march_reads():
    """Expected words of the march's reads, in order: rows 0 to 15, then their inverse."""
    return CHECKER + [word ^ 0xFFFF for word in CHECKER]


def access_reads(count):
    """Expected words of the access bench: row 15 and row 14 read in turn."""
    return [0xAAAA if index % 2 == 0 else 0x5555 for index in range(count)]


def macro_deck(header, netlist, vdd, wl_code, mode, accesses, stop_ns, control, workdir, temp=None):
    macro_pins = (["VDD_M", "VDDA_M", "VSS"] + [f"pin_addr{bit}" for bit in range(4)]
                  + [f"pin_din{bit}" for bit in range(16)] + [f"DOUT{bit}" for bit in range(16)]
                  + ["pin_wl_rw_en", "pin_wl_w_en", "pin_ref_en", "pin_sense_en", "pin_sae", "pin_write_en",
                     "pin_ref_preset"] + [f"pin_tw{bit}" for bit in range(3)] + [f"pin_tb{bit}" for bit in range(3)]
                  + ["READY"])
    digital = [f"d_{name}" for name in SEQ_OUTPUTS]
    levels = [f"s_{name}" for name in SEQ_OUTPUTS]
    lines = [
        "* citram4 macro with the sequencer co-simulated",
        SOLVER_OPTIONS,
        f".include {header}",
    ]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [
        f".include {netlist}",
        f".include {ROOT}/spice/slice.sp",
        f".include {ROOT}/spice/rowdec.sp",
        f".include {ROOT}/spice/citram4.sp",
        f".include {STDCELLS}",
        f".param {code_params(wl_code, 'tw')} {code_params(DESIGN_BL_CODE, 'tb')}",
        "",
        "* SUPPLIES",
        "* The macro has its own supply sources, so its current excludes the sequencer's buffers.",
        "vvdd VDD 0 {vdd}",
        "vvddm vddm_src 0 {vdd}",
        "rvddm vddm_src VDD_M 0.5",
        "vvdda vdda_src 0 {vdd}",
        "rvdda vdda_src VDDA_M 0.5",
        "vvss VSS 0 0",
        "",
        "* CLOCK, RESET AND THE SEQUENCER",
        # The sequencer's clock and reset are digital vectors (clock.txt). An analog
        # clock into an adc_bridge made ngspice reject and redo a time step at each of
        # its 400 crossings a microsecond; the macro's own inputs keep their kit buffers.
        '.model clock_src d_source input_file="clock.txt"',
        "aclk [d_clk d_rst_n] clock_src",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        "ain [READY] [d_ready] to_logic",
        f'.model sequencer d_cosim simulation="{Path(workdir).resolve() / COSIM_LIBRARY}" delay=10p',
        f"aseq [d_clk d_rst_n d_ready] [{' '.join(digital)}] sequencer",
        ".model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n",
        f"aout [{' '.join(digital)}] [{' '.join(levels)}] to_level",
        "",
        "* MACRO INPUTS THROUGH KIT BUFFERS",
    ]
    for name in SEQ_OUTPUTS:
        target = MACRO_PINS.get(name, name.upper())
        pin = f"pin_{name}" if name in MACRO_PINS and MACRO_PINS[name] else f"pin_{name}"
        lines.append(f"xb{name} s_{name} VSS VSS VDD VDD {name if target is None else pin} sky130_fd_sc_hd__buf_2")
    for pin in ("tw", "tb"):
        for bit in range(3):
            lines.append(f"v{pin}{bit} {pin}{bit}_src VSS {{{pin}{bit}*vdd}}")
            lines.append(f"xb{pin}{bit} {pin}{bit}_src VSS VSS VDD VDD pin_{pin}{bit} sky130_fd_sc_hd__buf_2")
    lines += ["", "* THE MACRO AND ITS LOADS", f"xmacro {' '.join(macro_pins)} citram4"]
    for bit in range(16):
        lines.append(f"cdout{bit} DOUT{bit} VSS 20f")
        lines.append(f"xbdout{bit} DOUT{bit} VSS VSS VDD VDD dout_next{bit} sky130_fd_sc_hd__buf_2")
    saves = (["VDD", "dout_valid", "pin_sense_en", "vvddm#branch", "vvdda#branch"]
             + [f"DOUT{bit}" for bit in range(16)] + [f"xmacro.wlw{row}_15" for row in range(16)])
    # XSPICE bridges make ngspice cut trtol to 1 for the whole circuit; the analog
    # default of 7 is kept, because the digital side only changes on clock edges.
    lines += ["", ".control", "set num_threads=1", "set xtrtol=7", "save " + " ".join(saves),
              f"tran 1n {stop_ns:.1f}n"]
    lines += control
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def error_count_control(words, settle_ns=4.0):
    """Counts wrong dout bits, sampled after each dout_valid strobe."""
    lines = ["let half = v(VDD)[0] / 2", "let errors = 0", "let missing = 0"]
    for index, word in enumerate(words):
        lines.append(f"meas tran tv{index} when v(dout_valid)=half rise={index + 1}")
        lines.append(f"if tv{index} > 0")
        for bit in range(16):
            expect_high = (word >> bit) & 1
            lines.append(f"  meas tran q{index}_{bit} find v(DOUT{bit}) at=tv{index}+{settle_ns}n")
            lines.append(f"  if q{index}_{bit} {'lt' if expect_high else 'gt'} half")
            lines.append("    let errors = errors + 1")
            lines.append("  end")
        lines.append("else")
        lines.append("  let missing = missing + 1")
        lines.append("end")
    lines += ['echo "strobes_missing = $&missing"', 'echo "errors = $&errors"']
    return lines


COSIM_LIBRARY = "march.so"
COSIM_PORT = re.compile(r"VL_(INOUT|IN|OUT)(\d*)\(&(\w+),(\d+),(\d+)\)")


def cosim_shim():
    """ngspice's Verilator shim sources, beside its installed scripts."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise BenchError("ngspice is not on PATH")
    shim = Path(binary).resolve().parent.parent / "share/ngspice/scripts/src"
    if not (shim / "verilator_shim.cpp").is_file():
        raise BenchError(f"no Verilator shim for d_cosim in {shim}")
    return shim


def port_headers(class_header):
    """inputs.h, outputs.h and inouts.h of the shim, from the ports of the Verilated class."""
    headers = {"IN": [], "OUT": [], "INOUT": []}
    for kind, size, name, msb, lsb in COSIM_PORT.findall(class_header):
        headers[kind].append(f"VL_DATA({size},{name},{msb},{lsb})")
    if not headers["IN"] or not headers["OUT"]:
        raise BenchError("the Verilated program has no input or no output vector")
    files = {"IN": "inputs.h", "OUT": "outputs.h", "INOUT": "inouts.h"}
    return {files[kind]: "/* typed out by citram4_bench.py from Vlng.h */\n" + "".join(line + "\n" for line in lines)
            for kind, lines in headers.items()}


def compile_program(workdir, mode, accesses):
    """The march program and the sequencer, Verilated into a d_cosim library (march.so).

    Verilator's shim evaluates the logic at each input event and keeps no time of its
    own, so the digital clock of clock.txt can drive it; Icarus's shim stops on the
    time reversal that a rejected analog step makes after a digital clock event."""
    workdir = Path(workdir).resolve()
    objects = workdir / "march_obj"
    shutil.rmtree(objects, ignore_errors=True)
    sources = [str(ROOT / "benches/rtl/citram4_march_cosim.sv"), str(ROOT / "rtl/citram4_seq_cosim.sv"),
               str(ROOT / "rtl/citram4_seq.sv")]
    top = ["--top-module", "citram4_march_cosim", f"-GMODE={mode}", f"-GACCESSES={accesses}"]
    common = ["verilator", "--Mdir", str(objects), "--prefix", "Vlng", "--CFLAGS", "-fpic", "--cc"]
    # first pass: the class header, whose ports the shim's headers list
    result = subprocess.run(common + top + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"verilator failed: {result.stderr.strip()}")
    for name, text in port_headers((objects / "Vlng.h").read_text()).items():
        (objects / name).write_text(text)
    shim = cosim_shim()
    build = common + ["--CFLAGS", f"-I{shim}", "--build", "-j", "1", "--exe",
                      str(shim / "verilator_main.cpp"), str(shim / "verilator_shim.cpp")] + top + sources
    result = subprocess.run(build, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"verilator build failed: {result.stderr.strip()[-2000:]}")
    link = ["g++", "--shared", str(objects / "verilator_shim.o"), str(objects / "verilated.o"),
            str(objects / "verilated_threads.o"), str(objects / "Vlng__ALL.a"), "-pthread", "-lpthread",
            "-o", str(workdir / COSIM_LIBRARY)]
    result = subprocess.run(link, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"linking the d_cosim library failed: {result.stderr.strip()}")


def clock_vectors(stop_ns):
    """d_source vectors of clk and rst_n: rising edges at 2.5 ns + 5 ns k; reset released
    on the falling edge before RESET_NS, so no rising edge meets the release."""
    release = CLOCK_NS * int(RESET_NS // CLOCK_NS)
    lines = ["* typed out by citram4_bench.py: time, clk, rst_n", "0 0s 0s"]
    for edge in range(int((stop_ns - CLOCK_NS / 2) // CLOCK_NS) + 1):
        rise = CLOCK_NS / 2 + CLOCK_NS * edge
        for time_ns, clk in ((rise, 1), (rise + CLOCK_NS / 2, 0)):
            lines.append(f"{time_ns * 1e-9:.6e} {clk}s {1 if time_ns >= release else 0}s")
    return "\n".join(lines) + "\n"


def prepare_program(workdir, mode, accesses, stop_ns):
    Path(workdir).mkdir(parents=True, exist_ok=True)
    compile_program(workdir, mode, accesses)
    (Path(workdir) / "clock.txt").write_text(clock_vectors(stop_ns))


def start_ns(accesses):
    # reset, the ready synchroniser and the preset take well under 100 ns
    return 100.0 + accesses * PERIOD_NS + 20.0


def run_march(header, netlist, vdd, workdir, code, name):
    prepare_program(workdir, 0, 64, start_ns(64))
    deck = macro_deck(header, netlist, vdd, code, 0, 64, start_ns(64), error_count_control(march_reads())
                      + line_drop_control(), workdir)
    figures = parse_figures(run_ngspice(deck, workdir, name, macro=True))
    for key in ("errors", "strobes_missing"):
        if key not in figures:
            raise BenchError(f"{name} printed no {key}")
    if figures["strobes_missing"] != 0:
        raise BenchError(f"{name}: {figures['strobes_missing']:.0f} reads never strobed")
    return figures


def line_drop_control():
    """Largest rise of the far end of any WL_W over the first block of reads (design review B5)."""
    lines = []
    for row in range(16):
        lines.append(f"meas tran w{row} max v(xmacro.wlw{row}_15) from=tv0 to=tv15")
    # ngspice's max() takes two arguments, so the largest is kept row by row
    lines.append("let wmax = w0")
    for row in range(1, 16):
        lines += [f"if w{row} gt wmax", f"  let wmax = w{row}", "end"]
    lines.append("let wmax_mv = 1000 * wmax")
    lines.append('echo "wlw_far_max_mv = $&wmax_mv"')
    return lines


# SENSE BENCH
# Two copies of one row: copy 0 reads a 0 over a column of 0s, copy 1 reads a 1
# over a column of 1s (the harder backgrounds). Each copy has its own row drivers
# and REFSET driver, and the other 15 columns' cells of the row and their
# reference cells on the same word lines, REF and REFSET, with the wire between.
def sense_deck(header, netlist, vdd, code):
    start = 15.0
    waves = access_waves([("R", 0)], start)
    waves["ref_preset"] = ["0 0", "5.000n 0", "5.100n {vdd}", "10.000n {vdd}", "10.100n 0"]
    grounded = " ".join(["VSS"] * 15)
    lines = [
        "* citram4 sense differential, data 0 and data 1 over their harder backgrounds",
        SOLVER_OPTIONS,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/slice.sp",
        f".include {STDCELLS}",
        f".param {code_params(code, 'tw')} {code_params(DESIGN_BL_CODE, 'tb')}",
    ]
    lines += slice_sources(waves)
    for copy in (0, 1):
        lines += [
            f"* COPY {copy}",
            f"xwlrw{copy} VDD VDD wl_rw_en tw0 tw1 tw2 wlrw{copy}_0 VDD VSS wldrv",
            f"xwlw{copy} VDD VDD wl_w_en tw0 tw1 tw2 wlw{copy}_0 VDD VSS wldrv",
            f"xwlref{copy} VDD VDD ref_en tw0 tw1 tw2 ref{copy}_0 VDD VSS wldrv",
            f"xvddet{copy} VDD VSS ref_preset refset{copy}_0 ready{copy} vddet",
            f"xslice{copy} bl{copy} blb{copy} wlrw{copy}_0 {grounded} wlw{copy}_0 {grounded} ref{copy}_0 "
            f"refset{copy}_0 sense_en sae write_en dout{copy} VDD VDDA VSS slice",
            f"cdout{copy} dout{copy} VSS 20f",
            f"xbdout{copy} dout{copy} VSS VSS VDD VDD dout_next{copy} sky130_fd_sc_hd__buf_2",
        ]
        for column in range(1, 16):
            for line in ("wlrw", "wlw", "ref", "refset"):
                lines.append(f"r{line}{copy}_{column} {line}{copy}_{column - 1} {line}{copy}_{column} 0.38")
                lines.append(f"c{line}{copy}_{column} {line}{copy}_{column} VSS 0.4f")
            lines.append(f"xrow{copy}_{column} VDDA VDDA wlrw{copy}_{column} wlw{copy}_{column} VDDA VSS cell4t")
            lines.append(f"xrref{copy}_{column} VDDA VDDA ref{copy}_{column} refset{copy}_{column} VDDA VSS refcell")
        level = 0 if copy == 0 else vdd
        for row in range(16):
            lines.append(f".ic v(xslice{copy}.xcell{row}.dn)={level:g} v(xslice{copy}.xcell{row}.dnb)={vdd - level:g}")
        for column in range(1, 16):
            lines.append(f".ic v(xrow{copy}_{column}.dn)={level:g} v(xrow{copy}_{column}.dnb)={vdd - level:g}")
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 0.05n {start + 40:.1f}n",
        "let half = v(VDD)[0] / 2",
        "meas tran tstrobe when v(xslice0.saed)=half rise=1",
        "meas tran cso0 find v(xslice0.cso) at=tstrobe",
        "meas tran csob0 find v(xslice0.csob) at=tstrobe",
        "meas tran tstrobe1 when v(xslice1.saed)=half rise=1",
        "meas tran cso1 find v(xslice1.cso) at=tstrobe1",
        "meas tran csob1 find v(xslice1.csob) at=tstrobe1",
        "let diff0 = 1000 * (cso0 - csob0)",
        "let diff1 = 1000 * (csob1 - cso1)",
        'echo "diff0_mv = $&diff0"',
        'echo "diff1_mv = $&diff1"',
        "meas tran sen when v(sense_en)=half rise=1",
        "meas tran bl0 min v(bl0) from=sen to=tstrobe",
        "meas tran blb1 min v(blb1) from=sen to=tstrobe1",
        "let drop = 1000 * (v(VDDA)[0] - min(bl0, blb1))",
        'echo "line_drop_mv = $&drop"',
        f"meas tran d0 find v(dout0) at={start + 30:.1f}n",
        f"meas tran d1 find v(dout1) at={start + 30:.1f}n",
        "let wrong = 0",
        "if d0 gt half",
        "  let wrong = wrong + 1",
        "end",
        "if d1 lt half",
        "  let wrong = wrong + 1",
        "end",
        'echo "read_errors = $&wrong"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


MISMATCH_SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)


def nominal_header(header, workdir):
    """The corner's header with mismatch switched off, for the trim search of a mismatch sample."""
    text, count = MISMATCH_SWITCH.subn(".param MC_MM_SWITCH=0", Path(header).read_text())
    if count != 1:
        raise BenchError(f"the corner header sets MC_MM_SWITCH {count} times, not once")
    target = Path(workdir) / "header_nominal.spice"
    target.write_text(text)
    return str(target)


def command_sense(_args):
    header, netlist, vdd, workdir = environment()
    code, window, _ = trim_search(nominal_header(header, workdir), netlist, vdd, workdir)
    figures = parse_figures(run_ngspice(sense_deck(header, netlist, vdd, code), workdir, "sense"))
    for key in ("diff0_mv", "diff1_mv", "line_drop_mv", "read_errors"):
        if key not in figures:
            raise BenchError(f"sense printed no {key}")
    print(f"trim_code = {code}")
    print(f"diff_mv = {min(figures['diff0_mv'], figures['diff1_mv']):.2f}")
    print(f"diff0_mv = {figures['diff0_mv']:.2f}")
    print(f"diff1_mv = {figures['diff1_mv']:.2f}")
    print(f"line_drop_mv = {figures['line_drop_mv']:.2f}")
    print(f"read_errors = {figures['read_errors']:.0f}")


# ACCESS, POWER AND LEAKAGE
# The read program writes row 15 and row 14 with opposite words, then reads them
# in turn, so every dout bit changes on every read.
READ_PROGRAM_ACCESSES = 8


def access_control(reads):
    """Clock edge that starts each read to the last dout bit at 50%, over reads 2 on."""
    lines = ["let half = v(VDD)[0] / 2", "let worst = 0"]
    for read in range(2, reads + 1):
        lines.append(f"meas tran ts{read} when v(pin_sense_en)=half rise={read}")
        # the clock edge that starts the read: the first rising edge of clock.txt after ts - 3 ns
        lines.append(f"let tc{read} = {CLOCK_NS / 2}e-9 + {CLOCK_NS}e-9 * ceil((ts{read} - 3e-9 - {CLOCK_NS / 2}e-9) / {CLOCK_NS}e-9)")
        for bit in range(16):
            lines.append(f"meas tran tb{read}_{bit} when v(DOUT{bit})=half cross=1 from=tc{read}")
            lines.append(f"let delay = tb{read}_{bit} - tc{read}")
            lines.append("if delay gt worst")
            lines.append("  let worst = delay")
            lines.append("end")
    lines += ["let read_ns = worst * 1e9", 'echo "read_ns = $&read_ns"']
    return lines


def power_control(first, last):
    """Mean macro supply power over whole read cycles, from the clock edge of read FIRST to that of read LAST."""
    return ["let half = v(VDD)[0] / 2",
            f"meas tran ta when v(pin_sense_en)=half rise={first}",
            f"meas tran tz when v(pin_sense_en)=half rise={last}",
            "meas tran qd integ i(vvddm) from=ta to=tz",
            "meas tran qa integ i(vvdda) from=ta to=tz",
            "let read_uw = -1e6 * v(VDD)[0] * (qd + qa) / (tz - ta)",
            'echo "read_uw = $&read_uw"']


def leakage_control(start_ns, stop_ns):
    return [f"meas tran ia avg i(vvdda) from={start_ns}n to={stop_ns}n",
            "let array_ua = -1e6 * ia",
            'echo "array_ua = $&array_ua"']


def read_macro(bench, control, stop_ns, code=None):
    header, netlist, vdd, workdir = environment()
    window = []
    if code is None:
        code, window, _ = trim_search(header, netlist, vdd, workdir)
    accesses = READ_PROGRAM_ACCESSES if bench != "leakage" else 0
    prepare_program(workdir, 1, accesses, stop_ns)
    deck = macro_deck(header, netlist, vdd, code, 1, accesses, stop_ns, control, workdir)
    figures = parse_figures(run_ngspice(deck, workdir, bench, macro=True))
    return code, window, figures


def read_program_figure(bench, control, name, digits):
    """Runs the read program with its own trim search and prints the code and one figure."""
    code, _, figures = read_macro(bench, control, start_ns(READ_PROGRAM_ACCESSES))
    if name not in figures:
        raise BenchError(f"{bench} printed no {name}")
    print(f"trim_code = {code}")
    print(f"{name} = {figures[name]:.{digits}f}")


def command_access(args):
    read_program_figure(args.bench, access_control(READ_PROGRAM_ACCESSES - 2), "read_ns", 3)


def command_power(args):
    read_program_figure(args.bench, power_control(3, READ_PROGRAM_ACCESSES - 2), "read_uw", 2)


def command_leakage(args):
    # word lines grounded and the divider off: no request, so every line driver is deselected
    _, _, figures = read_macro(args.bench, leakage_control(300, 400), 400.0, code=DESIGN_BL_CODE)
    if "array_ua" not in figures:
        raise BenchError("leakage printed no array_ua")
    print(f"array_ua = {figures['array_ua']:.4f}")


# ngspice picks SPARSE 1.3 unless told; KLU factors the macro's matrix about three times faster.
# Device bypass keeps the last evaluation of a device whose terminal voltages moved
# less than the tolerances: most of the array is idle at any time.
SOLVER_OPTIONS = ".option klu bypass=1"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# A whole-macro deck holds about 3.3 GB in ngspice (some 4,300 kit devices), so
# more of them at once than the memory allows are killed by the kernel. A macro
# run first takes one of a fixed number of slots, set by the machine's memory.
MACRO_GB = 3.4
SLOT_FOLDER = Path("/tmp/citram4-macro-slots")


def macro_slots():
    total_gb = os.sysconf("SC_PAGE_SIZE") * os.sysconf("SC_PHYS_PAGES") / 2 ** 30
    return max(1, int(0.9 * total_gb // MACRO_GB))


def take_slot():
    SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    while True:
        for slot in range(macro_slots()):
            handle = open(SLOT_FOLDER / f"slot{slot}.lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        time.sleep(5)


def run_ngspice(deck_text, workdir, name, macro=False):
    if macro:
        slot = take_slot()
        try:
            return run_ngspice(deck_text, workdir, name)
        finally:
            slot.close()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}); see {workdir / name}.log")
    fatal = [line for line in (result.stdout + result.stderr).splitlines()
             if re.search(r"\b(fatal|Error)\b", line) and "warning" not in line.lower()]
    if fatal:
        raise BenchError(f"ngspice reported an error on {name}: {fatal[0]}")
    return result.stdout


def trim_search(header, netlist, vdd, workdir):
    figures = parse_figures(run_ngspice(trim_deck(header, netlist, vdd), workdir, "trim"))
    failures = {}
    for code in range(8):
        key = f"trim_failures_code{code}"
        if key in figures:
            failures[code] = figures[key]
    if not failures:
        raise BenchError("trim search printed no trim_failures_code0")
    passes = {code: count == 0 for code, count in failures.items()}
    if len(failures) == 8 and not any(passes.values()):
        # no production code: the benches still run, at the code with the fewest
        # failures (nearest the ladder's middle on a tie), and report a window of 0
        code, window = fallback_code(failures), []
    else:
        code, window = pick_code(passes)
    return code, window, failures


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run through signoff") from error


def command_trim(_args):
    header, netlist, vdd, workdir = environment()
    code, window, _ = trim_search(header, netlist, vdd, workdir)
    print(f"trim_code = {code}")
    print(f"trim_window_codes = {len(window)}")


def command_march(args):
    header, netlist, vdd, workdir = environment()
    code, window, _ = trim_search(header, netlist, vdd, workdir)
    if args.bench == "adjacent":
        code = code + 1 if code + 1 in window or code == 0 else code - 1
    temp = os.environ.get("SIGNOFF_TEMP")
    figures = run_march(header, netlist, vdd, workdir, code, args.bench)
    print(f"trim_code = {code}")
    print(f"trim_window_codes = {len(window)}")
    print(f"errors = {figures['errors']:.0f}")
    if "wlw_far_max_mv" in figures:
        print(f"wlw_far_max_mv = {figures['wlw_far_max_mv']:.2f}")


COMMANDS = {"trim": command_trim, "march": command_march, "adjacent": command_march, "sense": command_sense,
            "access": command_access, "power": command_power, "leakage": command_leakage}


CORNERS = {"tt": (1.8, 25), "ss": (1.62, -40), "sf": (1.62, -40), "ff": (1.98, 85), "fs": (1.98, 85)}


def plain_setup(corner, workdir):
    """Header and cell netlist for a run outside signoff, from the kit and build/xschem."""
    vdd, temp = CORNERS[corner]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice "
                      f"{corner}\n.temp {temp}\n.param vdd={vdd}\n")
    cells = sorted((ROOT / "build/xschem").glob("*.spice"))
    if not cells:
        raise BenchError("no netlists in build/xschem; run make first")
    netlist = workdir / "cells.spice"
    netlist.write_text("".join(cell.read_text() for cell in cells))
    return str(header), str(netlist), vdd


def command_represet(args):
    workdir = ROOT / "build" / "represet" / args.corner
    header, netlist, vdd = plain_setup(args.corner, workdir)
    deck = trim_deck(header, netlist, vdd, REPRESET_PROGRAM, preset_ns=None, codes=[args.code],
                     flipped_reference=True)
    figures = parse_figures(run_ngspice(deck, workdir, "represet"))
    key = f"trim_failures_code{args.code}"
    if key not in figures:
        raise BenchError(f"represet printed no {key}")
    print(f"represet_failures = {figures[key]:.0f}")


COMMANDS["represet"] = command_represet


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(COMMANDS))
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS), help="plain runs only")
    parser.add_argument("--code", type=int, default=1, help="V_WL code of a plain run")
    args = parser.parse_args(argv)
    try:
        COMMANDS[args.bench](args)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
