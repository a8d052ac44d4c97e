#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))
import measure  # noqa: E402

CODE = 40
PERIOD = measure.PERIOD
EDGE = 5e-9
INPUT = 15e-3
RESET_END = 1.5 * PERIOD
LOAD_START = 5.25 * PERIOD
LOAD_PERIODS = 4
BEFORE = (3 * PERIOD, 5 * PERIOD)  # code 0, after reset
AFTER = (12 * PERIOD, 14 * PERIOD)  # the loaded code
STOP = 14 * PERIOD + 20e-9
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CODE_NODES = ["xmacro.sign"] + [f"xmacro.mag{bit}" for bit in range(6, -1, -1)]


class MacroError(Exception):
    pass


def level(name, high):
    return f"V{name} {name}S 0 {{vdd * {int(high)}}}\nR{name} {name}S {name} 100"


def deck(header, netlist):
    trim = CODE & 0xFF
    bits = "\n".join(level(f"TRIM{bit}", (trim >> bit) & 1) for bit in range(8))
    load_end = LOAD_START + LOAD_PERIODS * PERIOD
    saved = " ".join(f"v({node})" for node in ["out", "clk"] + CODE_NODES)
    return f"""ledger-null macro: a trim code loaded through TRIM and TRIM_LOAD
.include "{header}"
.include "{netlist}"
.include "{CELLS}"
.include "{ROOT / 'cells' / 'ln_amp.spice'}"
.include "{ROOT / 'cells' / 'ledger_null.spice'}"

* SUPPLIES
Vdd VDD 0 {{vdd}}
* IREF FROM A PFET MIRROR ON VDD
* The 5 uA reference is sunk from the mirror's diode with about 0.1 V of
* compliance, as an NMOS sink would be, so it lets go while VDD ramps.
Bref REFD 0 I = 5u * tanh(max(v(REFD), 0) / 0.05)
Xrefd REFD REFD VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6
Xrefo IREF REFD VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6

* INPUT AND LOAD
Vin SRC 0 {INPUT}
Rsource SRC INP 50
Rreturn INN 0 0.5
Cload OUT 0 10p

* CLOCK, RESET, CODE
Vclk CLKU 0 PULSE(0 1 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Bclk CLKD 0 V = v(VDD) * v(CLKU)
Rclk CLKD CLK 100
Vrst RST_NS 0 PWL(0 0 {RESET_END} 0 {RESET_END + EDGE} {{vdd}})
Rrst RST_NS RST_N 100
Vload LOADS 0 PWL(0 0 {LOAD_START} 0 {LOAD_START + EDGE} {{vdd}} {load_end} {{vdd}} {load_end + EDGE} 0)
Rload LOADS TRIM_LOAD 100
{bits}

XMACRO VDD 0 INP INN OUT IREF CLK RST_N TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_LOAD ledger_null

* At 20 ns steps and the default trtol the cells' flops missed captures.
.option trtol=1

.control
set wr_singlescale
set num_threads=1
save {saved}
tran 20n {STOP} 0 20n
wrdata macro.txt {saved}
rusage
.endc
.end
"""


def code_at(columns, index, vdd):
    """Signed code from the logic's SIGN and MAG outputs at one time point."""
    levels = [columns[name][index] for name in CODE_NODES]
    if any(0.2 * vdd < value < 0.8 * vdd for value in levels):
        raise MacroError("a code output sits between the rails")
    bits = [value > vdd / 2 for value in levels]
    magnitude = sum(int(bit) << (6 - position) for position, bit in enumerate(bits[1:]))
    return -magnitude if bits[0] else magnitude


def figures(data, vdd):
    names = ["out", "clk"] + CODE_NODES
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise MacroError("macro.txt does not hold the saved vectors")
    time = data[:, 0]
    columns = {name: data[:, column + 1] for column, name in enumerate(names)}
    before_index = np.searchsorted(time, BEFORE[1])
    code_before = code_at(columns, before_index, vdd)
    code_after = code_at(columns, len(time) - 1, vdd)
    out_before = measure.window_average(time, columns["out"], *BEFORE)
    out_after = measure.window_average(time, columns["out"], *AFTER)
    move = (out_after - out_before) / measure.GAIN_NOMINAL
    return code_before, code_after, out_before, out_after, move


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    except (KeyError, ValueError) as error:
        print(f"MACRO FAIL: environment: {error}", flush=True)
        return 1
    if not CELLS.is_file():
        print(f"MACRO FAIL: {CELLS} is missing", flush=True)
        return 1

    (workdir / "macro.sp").write_text(deck(header, netlist))
    with open(workdir / "macro.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "macro.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT).returncode
    path = workdir / "macro.txt"
    if status != 0 or not path.is_file():
        print(f"MACRO FAIL: ngspice ended with {status}; see macro.log", flush=True)
        return 1
    try:
        code_before, code_after, out_before, out_after, move = figures(np.loadtxt(path), vdd)
    except (MacroError, measure.MeasureError, ValueError) as error:
        print(f"MACRO FAIL: {error}", flush=True)
        return 1

    print(f"OUT before the load {out_before:.9f} V at code {code_before:+d}, after it {out_after:.9f} V at code {code_after:+d}")
    print(f"code_before = {code_before}")
    print(f"code_loaded = {code_after}")
    print(f"move_uv = {1e6 * move:.3f}")
    print(f"step_uv = {1e6 * move / CODE:.4f}")
    return 0 if code_before == 0 and code_after == CODE else 1


if __name__ == "__main__":
    sys.exit(main())
