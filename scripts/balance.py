#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "trim"))

import ln_trim  # noqa: E402
import tester  # noqa: E402
from measure import MeasureError  # noqa: E402
from tester import NgspiceSession, Tester, TesterError  # noqa: E402

# Rb runs from INP to A inside the core; 1 mOhm across it leaves A on the
# 50 Ohm source alone, while C still sees R1 || R2.
BYPASS = "Rbypass INP A 1m\n"


def bypassed_top(workdir):
    text = tester.AMP.read_text()
    if text.count(".ends ln_amp") != 1:
        raise TesterError(f"{tester.AMP} has no single .ends ln_amp")
    path = Path(workdir) / "ln_amp_bypassed.spice"
    path.write_text(text.replace(".ends ln_amp", BYPASS + ".ends ln_amp"))
    return path


def code_zero_offset(workdir, header, netlist, temp, top, label, report):
    folder = Path(workdir) / label
    folder.mkdir(exist_ok=True)
    saved = tester.AMP
    tester.AMP = top
    session = NgspiceSession(folder)
    try:
        bench = Tester(session, header, netlist, temp=temp)
        bench.set_source(50.0)
        bench.set_code(0)
        result = ln_trim.take_intercept(bench, f"code 0, {label}", report)
    finally:
        tester.AMP = saved
        session.close()
    return result.offset


def main():
    def out(line):
        print(line, flush=True)

    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        balanced = code_zero_offset(workdir, header, netlist, temp, tester.AMP, "balanced", out)
        bypassed = code_zero_offset(workdir, header, netlist, temp, bypassed_top(workdir), "bypassed", out)
    except KeyError as error:
        out(f"BALANCE FAIL: {error.args[0]} is not set")
        return 1
    except (TesterError, MeasureError, ValueError) as error:
        out(f"BALANCE FAIL: {error}")
        return 1

    out(f"offset_balanced_uv = {1e6 * balanced:.3f}")
    out(f"offset_bypassed_uv = {1e6 * bypassed:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
