#!/usr/bin/env python3
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import measure
from measure import MeasureError
from tester import NgspiceSession, Tester, TesterError

SHUNT_OHMS = 1e-3
# A test input in series with INP, so that every sample trims a realistic
# code near +-68; the schematic's own offsets need codes within +-5.
TEST_OFFSET = 150e-6
HELD_SUPPLIES = (1.62, 1.98)
HELD_TEMPERATURES = (0.0, 100.0)


@dataclass
class Result:
    code: int
    offset_untrimmed: float
    offset_trimmed: float
    offset_held: float
    ripple: float  # V at OUT, clock high less clock low, code 0
    failure: str = ""


def microvolts(value):
    return f"{1e6 * value:+.3f} uV"


def take_intercept(tester, label, report):
    low, high = tester.plateaus(2)
    report(f"plateau 15 mV {label}: {low:.9f} V")
    report(f"plateau 30 mV {label}: {high:.9f} V")
    result = measure.intercept(low, high)
    report(f"intercept {label}: gain {result.gain:.6f}, offset {microvolts(result.offset)}")
    return result


def offset_for_seed(seed):
    return TEST_OFFSET if int(seed) % 2 else -TEST_OFFSET


def trim(tester, report=print, test_offset=0.0):
    # UNTRIMMED OFFSET
    tester.set_test_offset(test_offset)
    report(f"test offset in series with INP: {microvolts(test_offset)}")
    tester.set_source(measure.TESTER_OHMS)
    tester.set_code(0)
    zero = take_intercept(tester, "code 0 at 50 Ohm", report)
    ripple = tester.ripple
    report(f"chopper ripple at 15 mV, code 0: {1e3 * ripple:+.3f} mV at OUT, {microvolts(ripple / zero.gain)} input-referred")

    # STEP AT A SECOND CODE
    probe = measure.second_code(zero.offset)
    tester.set_code(probe)
    (level,) = tester.plateaus(1)
    report(f"plateau 15 mV code {probe:+d} at 50 Ohm: {level:.9f} V")
    step = measure.step_size(zero.offset, measure.offset_at(level, zero.gain), probe)
    dac = measure.Dac.from_step(step, probe)
    report(f"step at 50 Ohm {1e6 * step:.4f} uV a code, LSB {1e9 * dac.lsb:.4f} nA")

    # FINAL CODE
    needed = dac.needed_code(zero.offset)
    code = measure.clamp_code(round(needed))
    failure = ""
    if abs(round(needed)) > measure.CODE_LIMIT:
        failure = f"offset {microvolts(zero.offset)} needs code {needed:+.1f}, beyond the trim range of {measure.CODE_LIMIT} codes"
    report(f"needed code {needed:+.2f}, set {code:+d}")

    # VERIFY
    def verify(candidate):
        tester.set_code(candidate)
        result = take_intercept(tester, f"code {candidate:+d} at 50 Ohm", report)
        residue = result.offset - dac.aim(candidate)
        report(f"code {candidate:+d} residue {microvolts(residue)} against aim {microvolts(dac.aim(candidate))}")
        return residue

    residue = verify(code)
    half = dac.tester_step(code) / 2
    if abs(residue) > half:
        moved = code - int(math.copysign(1, residue))
        if abs(moved) > measure.CODE_LIMIT:
            failure = failure or f"residue {microvolts(residue)} at code {code:+d} needs a code beyond the trim range"
        else:
            moved_residue = verify(moved)
            if abs(moved_residue) < abs(residue):
                code, residue = moved, moved_residue
            report(f"kept code {code:+d}")
    tester.set_code(code)

    # OFFSET IN USE
    tester.set_source(SHUNT_OHMS)
    trimmed = take_intercept(tester, f"code {code:+d} at shunt", report)

    # CODE HELD ACROSS SUPPLY AND TEMPERATURE
    held = {}
    for vdd in HELD_SUPPLIES:
        tester.set_supply(vdd)
        for temp in HELD_TEMPERATURES:
            tester.set_temperature(temp)
            held[(vdd, temp)] = take_intercept(tester, f"code {code:+d} at shunt, {vdd:g} V, {temp:g} C", report).offset
    worst = max(held, key=lambda condition: abs(held[condition]))
    report(f"largest held offset at {worst[0]:g} V, {worst[1]:g} C")

    # The untrimmed figure is the amplifier's own, without the test input.
    return Result(code, abs(zero.offset - test_offset), abs(trimmed.offset), abs(held[worst]), ripple, failure)


def figures(result, cpu, out):
    out(f"offset_untrimmed_uv = {1e6 * result.offset_untrimmed:.3f}")
    out(f"offset_trimmed_uv = {1e6 * result.offset_trimmed:.3f}")
    out(f"offset_held_uv = {1e6 * result.offset_held:.3f}")
    out(f"ripple_mv = {1e3 * abs(result.ripple):.3f}")
    out(f"code = {result.code}")
    out(f"cpu_s = {cpu:.1f}")


def run(tester, out=print, test_offset=0.0):
    """Trim one sample and print its figures. Returns the exit status."""
    started = time.monotonic()
    try:
        result = trim(tester, out, test_offset)
        cpu = tester.close()
    except (TesterError, MeasureError) as error:
        tester.close()
        out(f"TRIM FAIL: {error}")
        return 1

    out(f"transients {tester.runs}, clock periods {tester.periods}, wall {time.monotonic() - started:.1f} s")
    figures(result, cpu, out)
    if result.failure:
        out(f"TRIM FAIL: {result.failure}")
        return 1
    return 0


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TesterError(f"{name} is not set")
    return value


def main():
    def out(line):
        print(line, flush=True)

    session = None
    try:
        workdir = Path(environment("SIGNOFF_DIR"))
        test_offset = offset_for_seed(environment("SIGNOFF_SEED"))
        session = NgspiceSession(workdir)
        tester = Tester(session, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                        temp=float(os.environ.get("SIGNOFF_TEMP", "27")))
    except (TesterError, MeasureError, ValueError) as error:
        if session is not None:
            session.close()
        out(f"TRIM FAIL: {error}")
        return 1
    return run(tester, out, test_offset)


if __name__ == "__main__":
    sys.exit(main())
