#!/usr/bin/env python3
"""Unchopped offset of ln_amp from operating points in each held clock phase, outside CI."""
import argparse
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "trim"))
import measure  # noqa: E402
import tester  # noqa: E402

CELLS = ["ln_core", "ln_clkgen", "ln_stage1", "ln_output", "ln_bias", "ln_trimdac"]
PROBES = {
    "xmp3": ("xstage1.xmp3", "pfet_01v8_lvt"),
    "xmp4": ("xstage1.xmp4", "pfet_01v8_lvt"),
    "xmc3": ("xstage1.xmc3", "pfet_01v8_lvt"),
    "xmc4": ("xstage1.xmc4", "pfet_01v8_lvt"),
    "xms1": ("xstage1.xms1", "nfet_01v8"),
    "xmc1": ("xstage1.xmc1", "nfet_01v8"),
    "xmc2": ("xstage1.xmc2", "nfet_01v8"),
}
NODES = ["xdut.xstage1.t1", "xdut.xstage1.t2", "xdut.xstage1.sp1", "xdut.xp", "xdut.gl", "xdut.gp", "xdut.cp",
         "xdut.xstage1.sn1", "xdut.xn", "xdut.gnl", "xdut.gn"]

DECK = """held-phase operating points of ln_amp
.include "{header}"
.include "{netlist}"
.include "{amp}"
Vdd VDD 0 {vdd}
* IREF FROM A PFET MIRROR ON VDD
* The 5 uA reference is sunk from the mirror's diode with about 0.1 V of
* compliance, as an NMOS sink would be, so it lets go while VDD ramps.
Bref REFD 0 I = 5u * tanh(max(v(REFD), 0) / 0.05)
Xrefd REFD REFD VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6
Xrefo IREF REFD VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6
Vin SRC 0 {low}
Rsource SRC INP {source}
Rreturn INN 0 0.5
Cload OUT 0 10p
Vclk CLKD 0 {vdd}
Rclk CLKD CLK 100
Vcode CODE 0 0
{code_resistors}
Xdut VDD 0 INP INN OUT IREF CLK SIGN MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 ln_amp
.control
set numdgt=12
{steps}
.endc
.end
"""


def probe_lines(tag):
    lines = []
    for name, (path, model) in PROBES.items():
        device = f"@m.xdut.{path}.msky130_fd_pr__{model}"
        lines.append(f"let margin = {device}[vds] - {device}[vdsat]")
        lines.append(f"let gds = {device}[gds]")
        lines.append(f"echo \"probe {tag} {name} $&{device}[vds] $&{device}[vdsat] $&gds\"")
    lines.append("echo \"nodes " + tag + " " + " ".join(f"$&v({node})" for node in NODES) + "\"")
    return lines


def control_steps(temperatures, levels, probe):
    lines = []
    for temp in temperatures:
        lines.append(f"option temp={temp}")
        for phase, clock in (("high", "{vdd}"), ("low", "0")):
            lines.append(f"alter vclk dc = {clock}")
            for level in levels:
                lines.append(f"alter vin dc = {level}")
                lines.append("op")
                # echo keeps 6 digits, print keeps numdgt
                lines.append(f"echo \"out {temp} {phase} {level}\"")
                lines.append("let out_value = v(out)")
                lines.append("print out_value")
                if probe and level == levels[0]:
                    lines.extend(probe_lines(f"{temp} {phase}"))
                lines.append("destroy all")
    return lines


def run(args):
    work = tempfile.mkdtemp(prefix="held_phase_", dir=os.environ.get("TMPDIR", "/tmp"))
    netlist = os.path.join(work, "cells.spice")
    with open(netlist, "w") as out:
        for cell in CELLS:
            out.write(open(os.path.join(args.cells, f"{cell}.spice")).read() + "\n")
    header = tester.kit_header(os.path.join(work, "header.spice"), corner=args.corner, vdd=args.vdd,
                               seed=args.seed, mismatch=args.seed > 0)
    pins = ["SIGN"] + [f"MAG{bit}" for bit in range(7)]
    steps = control_steps(args.temps, [measure.LOW_INPUT, measure.HIGH_INPUT], args.probe)
    steps = [line.replace("{vdd}", f"{args.vdd}") for line in steps]
    deck = DECK.format(header=header, netlist=netlist, amp=os.path.abspath(os.path.join(args.cells, "ln_amp.spice")),
                       vdd=args.vdd, low=measure.LOW_INPUT, source=measure.TESTER_OHMS,
                       code_resistors="\n".join(f"R{pin.lower()} CODE {pin} 100" for pin in pins), steps="\n".join(steps))
    path = os.path.join(work, "held.sp")
    open(path, "w").write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True, timeout=1200)
    return result.stdout


class HeldPhaseError(Exception):
    pass


def operating_points(text):
    """OUT of each operating point, keyed by (temperature, phase, input), from the run's echo and print lines."""
    points = {}
    key = None
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("out "):
            try:
                key = (float(fields[1]), fields[2], float(fields[3]))
            except (IndexError, ValueError):
                raise HeldPhaseError(f"garbled line: {line.strip()!r}") from None
            if key[1] not in ("high", "low") or len(fields) != 4:
                raise HeldPhaseError(f"garbled line: {line.strip()!r}")
        elif line.startswith("out_value"):
            if key is None:
                raise HeldPhaseError(f"value with no operating point: {line.strip()!r}")
            try:
                points[key] = float(fields[2])
            except (IndexError, ValueError):
                raise HeldPhaseError(f"garbled line: {line.strip()!r}") from None
            key = None
    return points


def phase_offsets(points, temp, low=measure.LOW_INPUT, high=measure.HIGH_INPUT):
    """Input-referred intercept in each held phase and their mean, in volts."""
    offsets = []
    for phase in ("high", "low"):
        try:
            out_low, out_high = points[(temp, phase, low)], points[(temp, phase, high)]
        except KeyError:
            raise HeldPhaseError(f"no operating point at {temp:g} C, clock {phase}") from None
        gain = (out_high - out_low) / (high - low)
        if not gain > 0:
            raise HeldPhaseError(f"gain {gain:.4g} at {temp:g} C, clock {phase}")
        offsets.append((2 * out_low - out_high) / gain)
    return offsets[0], offsets[1], (offsets[0] + offsets[1]) / 2


def report(text, args):
    points = operating_points(text)
    for temp in args.temps:
        high, low, mean = phase_offsets(points, temp)
        print(f"{args.corner} {args.vdd} V {temp:g} C seed {args.seed}: clock high {high * 1e6:+9.2f} uV, "
              f"clock low {low * 1e6:+9.2f} uV, mean {mean * 1e6:+8.2f} uV")
    for tag, name, vds, vdsat, gds in re.findall(r"^probe (\S+ \S+) (\S+) (\S+) (\S+) (\S+)$", text, re.M):
        print(f"  {tag:10s} {name}: vds {float(vds):+.4f} V, vdsat {float(vdsat):+.4f} V, "
              f"margin {abs(float(vds)) - abs(float(vdsat)):+.4f} V, gds {float(gds) * 1e6:.3f} uS")
    for tag, values in re.findall(r"^nodes (\S+ \S+) (.*)$", text, re.M):
        pairs = ", ".join(f"{node.split('.')[-1]} {float(value):.4f}" for node, value in zip(NODES, values.split()))
        print(f"  {tag:10s} {pairs}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temps", type=float, nargs="+", default=[27.0, 100.0])
    parser.add_argument("--seed", type=int, default=0, help="mismatch seed; 0 runs without mismatch")
    parser.add_argument("--probe", action="store_true")
    parser.add_argument("--cells", default="cells")
    args = parser.parse_args()
    try:
        report(run(args), args)
    except HeldPhaseError as error:
        raise SystemExit(f"held_phase_offset: {error}")


if __name__ == "__main__":
    main()
