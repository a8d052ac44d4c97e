#!/usr/bin/env python3
"""Code-0 offset of ln_amp with the CLK high time moved, outside CI."""
import argparse
import os
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "trim"))
import measure  # noqa: E402
import tester  # noqa: E402

CELLS = ["ln_core", "ln_clkgen", "ln_stage1", "ln_output", "ln_bias", "ln_trimdac"]


def skewed_fixture(skew):
    plain = tester.fixture_deck

    def deck(header, netlist, schedule):
        text = plain(header, netlist, schedule)
        high = f"{schedule.period / 2 - tester.EDGE:.12g}"
        if f" {high} " not in text:
            raise SystemExit("clock_duty: the fixture's CLK pulse was not found")
        return text.replace(f" {high} ", f" {schedule.period / 2 - tester.EDGE + skew:.12g} ", 1)
    return deck


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("skew_ns", type=float)
    parser.add_argument("--seed", type=int, default=3)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    tester.fixture_deck = skewed_fixture(args.skew_ns * 1e-9)
    work = tempfile.mkdtemp(prefix="clock_duty_", dir=os.environ.get("TMPDIR", "/tmp"))
    netlist = os.path.join(work, "cells.spice")
    with open(netlist, "w") as out:
        for cell in CELLS:
            out.write(open(os.path.join("cells", f"{cell}.spice")).read() + "\n")
    header = tester.kit_header(os.path.join(work, "header.spice"), corner=args.corner, seed=args.seed, mismatch=True)

    session = tester.NgspiceSession(work)
    bench = tester.Tester(session, header, netlist, temp=27)
    bench.set_source(measure.TESTER_OHMS)
    bench.set_code(0)
    low, high = bench.plateaus(2)
    result = measure.intercept(low, high)
    session.close()
    print(f"{args.corner} seed {args.seed}, CLK high time {args.skew_ns:+.0f} ns: "
          f"offset {result.offset * 1e6:+.3f} uV, gain {result.gain:.5f}")


if __name__ == "__main__":
    main()
