#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from tester import AMP, CODE_PINS, NgspiceSession, Tester, TesterError, errors  # noqa: E402

MODEL = ROOT / "model" / "ln_amp_model.sv"
BENCH = ROOT / "model" / "ln_amp_model_bench.sv"
DECKS = ROOT / "model"
CODES = (-68, 40, 100)  # one negative, none near zero
BITS = 7
OVERDRIVE = (-0.05, 0.3)  # V at the source, beyond both ends of the swing
# The nominal circuit has no ripple, so RIPPLE is taken from one fixed
# mismatch sample; the model yield draws its spread from the trim's row.
RIPPLE_SEED = 2
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class ModelError(Exception):
    pass


# PARAMETERS

@dataclass
class Parameters:
    gain: float
    vos0: float  # V, input-referred
    r_pos: float  # Ohm
    r_neg: float  # Ohm
    bits: tuple  # A, bit 0 first
    ripple: float  # V at OUT, clock high less clock low
    out_low: float
    out_high: float

    def overrides(self):
        """The model's parameters by their SystemVerilog names."""
        if len(self.bits) != BITS:
            raise ModelError(f"{len(self.bits)} bit currents, expected {BITS}")
        values = {"GAIN": self.gain, "VOS0": self.vos0, "R_POS": self.r_pos, "R_NEG": self.r_neg,
                  **{f"I_BIT{bit}": current for bit, current in enumerate(self.bits)},
                  "RIPPLE": self.ripple, "OUT_LOW": self.out_low, "OUT_HIGH": self.out_high}
        for name, value in values.items():
            if not math.isfinite(value):
                raise ModelError(f"model parameter {name} is {value}")
        return values

    def offset(self, code):
        """Input-referred offset that the model's equation gives at a code."""
        magnitude = abs(int(code))
        current = sum(current for bit, current in enumerate(self.bits) if (magnitude >> bit) & 1)
        return self.vos0 + (-current * self.r_neg if code < 0 else current * self.r_pos)

    def report(self):
        bits = ", ".join(f"{1e9 * current:.5f}" for current in self.bits)
        return [f"model gain {self.gain:.6f} V/V, untrimmed offset {1e6 * self.vos0:+.3f} uV",
                f"model resistances: {self.r_pos:.3f} Ohm for positive codes, {self.r_neg:.3f} Ohm for negative codes",
                f"model bit currents, bit 0 first: {bits} nA",
                f"model ripple {1e6 * self.ripple:+.4f} uV, swing {self.out_low:.4f} V to {self.out_high:.4f} V"]


def read_printed(lines, names):
    """Values of ngspice 'print' lines, by vector name; a missing, repeated or garbled one fails."""
    found = {}
    for line in lines:
        match = PRINTED.match(line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise ModelError(f"{name} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise ModelError(f"{name} is not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"ngspice printed no {', '.join(missing)}")
    return found


def resistance(across, current):
    """Ohms from a voltage across a resistor and the current through it, in the same direction."""
    if not current > 0 or not across > 0:
        raise ModelError(f"{1e3 * across:.4g} mV across and {1e6 * current:.4g} uA through a resistor: "
                         "a wrong sign or an open resistor")
    return across / current


def core_parameters(balance, feedback_low, feedback_high, source_ohms):
    """Gain, resistance seen by positive codes and by negative codes, from Rb, R1 and R2."""
    return (1 + feedback_high / feedback_low, balance + source_ohms,
            feedback_low * feedback_high / (feedback_low + feedback_high))


def bit_currents(zero, on):
    """Current each bit adds to the output it is steered to, over code 0's leakage."""
    if len(on) != BITS:
        raise ModelError(f"{len(on)} bit currents, expected {BITS}")
    return tuple(current - zero for current in on)


# MODEL RUN

def read_model_run(text):
    """Plateau windows and OUT's changes from the model bench's output."""
    times, values, windows = [], [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or "$finish called" in line:
            continue
        try:
            if fields[0] == "out" and len(fields) == 3:
                times.append(float(fields[1]))
                values.append(float(fields[2]))
                if not math.isfinite(values[-1]):
                    raise ValueError
            elif fields[0] == "plateau" and len(fields) == 5:
                windows.append((int(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])))
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"model output line {number} is garbled: {line.strip()!r}") from None
    if len(times) < 2 or not windows:
        raise ModelError(f"model output holds {len(times)} values and {len(windows)} plateaus")
    return np.array(times), np.array(values), windows


def held_average(times, values, start, stop):
    """Mean from start to stop of a signal that holds each value until the next; of equal times the last counts."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 1:
        raise ModelError("held signal needs matching times and values")
    if np.any(np.diff(times) < 0):
        raise ModelError("held signal's time goes back")
    if not stop > start:
        raise ModelError(f"window from {start:.6g} to {stop:.6g} s is empty")
    if start < times[0]:
        raise ModelError(f"window starts at {start:.6g} s, before the first value at {times[0]:.6g} s")

    # value in force at start, then every change inside the window
    first = int(np.searchsorted(times, start, side="right")) - 1
    inside = (times > start) & (times < stop)
    edges = np.concatenate(([start], times[inside], [stop]))
    levels = np.concatenate(([values[first]], values[inside]))
    return float(np.sum(levels * np.diff(edges)) / (stop - start))


def model_offsets(text, low_input=measure.LOW_INPUT, high_input=measure.HIGH_INPUT):
    """The tester's intercept at each code of the model run."""
    times, values, windows = read_model_run(text)
    levels = {}
    for code, level, start, stop in windows:
        key = (code, "low" if math.isclose(level, low_input) else "high" if math.isclose(level, high_input) else None)
        if key[1] is None or key in levels:
            raise ModelError(f"plateau at code {code:+d} and {1e3 * level:g} mV is unexpected or repeated")
        levels[key] = held_average(times, values, start, stop)
    offsets = {}
    for code in dict.fromkeys(code for code, _ in levels):
        if (code, "low") not in levels or (code, "high") not in levels:
            raise ModelError(f"code {code:+d} lacks a plateau")
        offsets[code] = measure.intercept(levels[(code, "low")], levels[(code, "high")], low_input, high_input).offset
    return offsets


def run_model(parameters, codes, workdir, schedule):
    """Compile the model and its plateau bench with the parameters, run them, and return the output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} was not found on the PATH")
    if len(codes) != 4:
        raise ModelError(f"the model bench takes four codes, not {len(codes)}")
    settings = {**parameters.overrides(), **{f"CODE{index}": code for index, code in enumerate(codes)},
                "LOW_INPUT": measure.LOW_INPUT, "HIGH_INPUT": measure.HIGH_INPUT, "PERIOD": schedule.period,
                "SETTLE_FIRST": schedule.settle_first, "SETTLE_STEP": schedule.settle_step, "AVERAGE": schedule.average}
    binary = Path(workdir) / "model_bench.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(binary), "-s", "ln_amp_model_bench"]
    command += [f"-Pln_amp_model_bench.{name}={value:.17g}" if isinstance(value, float) else
                f"-Pln_amp_model_bench.{name}={value}" for name, value in settings.items()]
    compiled = subprocess.run(command + [str(MODEL), str(BENCH)], capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise ModelError(f"iverilog failed: {(compiled.stderr or compiled.stdout).strip()[:400]}")
    simulated = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=workdir)
    (Path(workdir) / "model_run.txt").write_text(simulated.stdout)
    if simulated.returncode != 0 or "$finish called" not in simulated.stdout:
        raise ModelError(f"vvp failed: {(simulated.stderr or simulated.stdout).strip()[-400:]}")
    return simulated.stdout


# AGREEMENT

def worst_difference(model, transistors, codes=CODES):
    """Code and size of the largest |model - transistors| offset, over the agreement codes."""
    if not codes or any(code == 0 for code in codes):
        raise ModelError("the agreement codes must be nonzero")
    missing = [code for code in codes if code not in model or code not in transistors]
    if missing:
        raise ModelError(f"no offset at code {missing[0]:+d}")
    differences = {code: abs(model[code] - transistors[code]) for code in codes}
    worst = max(differences, key=differences.get)
    return worst, differences[worst]


# BLOCK SIMULATIONS

def deck(name, **values):
    return Template((DECKS / name).read_text()).substitute(**values)


def query(session, line):
    """One ngspice command whose output must hold no error."""
    output = session.command(line)
    found = errors(output)
    if found:
        raise ModelError(f"ngspice reported during '{line}': " + " | ".join(found[:3]))
    return output


def operating_point(session, names):
    query(session, "op")
    values = read_printed(query(session, "print " + " ".join(names)), names)
    query(session, "destroy all")
    return values


def code_sources():
    lines = []
    for pin in CODE_PINS:
        name = pin.lower()
        lines += [f"V{name} {pin}LEVEL 0 0", f"B{name} {pin} 0 V = v(VDD)*v({pin}LEVEL)"]
    return "\n".join(lines)


def held_amplifier(session, workdir, header, netlist, report):
    """OUT with the clock held in each phase, A and C at their operating point, and the swing."""
    path = Path(workdir) / "model_held.spice"
    path.write_text(deck("held.spice", header=header, netlist=netlist, amp=AMP,
                         input=f"{measure.LOW_INPUT:.12g}", source=f"{measure.TESTER_OHMS:.12g}"))
    query(session, f"source {path.name}")
    names = ["v(out)", "v(xdut.a)", "v(xdut.c)"]
    high = operating_point(session, names)
    query(session, "alter vclklevel 0")
    low = operating_point(session, names)
    ends = []
    for level in OVERDRIVE:
        query(session, f"alter vin {level:.12g}")
        ends.append(operating_point(session, ["v(out)"])["v(out)"])
    report(f"clock held high: OUT {high['v(out)']:.9f} V, A {1e3 * high['v(xdut.a)']:.4f} mV, C {1e3 * high['v(xdut.c)']:.4f} mV")
    report(f"clock held low: OUT {low['v(out)']:.9f} V, A {1e3 * low['v(xdut.a)']:.4f} mV, C {1e3 * low['v(xdut.c)']:.4f} mV")
    report(f"OUT overdriven: {ends[0]:.5f} V at {1e3 * OVERDRIVE[0]:g} mV in, {ends[1]:.5f} V at {1e3 * OVERDRIVE[1]:g} mV in")
    level_a = (high["v(xdut.a)"] + low["v(xdut.a)"]) / 2
    level_c = (high["v(xdut.c)"] + low["v(xdut.c)"]) / 2
    return high["v(out)"] - low["v(out)"], min(ends), max(ends), level_a, level_c


def mismatch_header(header, path, seed=RIPPLE_SEED):
    """The corner's header with the kit's mismatch switched on and a fixed seed."""
    text = Path(header).read_text()
    switched, count = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    if count != 1:
        raise ModelError(f"{header}: no single '.param MC_MM_SWITCH=0' line")
    seeded, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", switched, flags=re.M)
    if count != 1:
        raise ModelError(f"{header}: no single '.option seed=' line")
    Path(path).write_text(seeded)
    return Path(path)


def dac_currents(session, workdir, header, netlist, level_a, level_c, report):
    """Each bit alone into A (positive sign) and into C (negative sign), over code 0."""
    path = Path(workdir) / "model_dac.spice"
    path.write_text(deck("dac.spice", header=header, netlist=netlist, level_a=f"{level_a:.12g}",
                         level_c=f"{level_c:.12g}", code_bits=code_sources()))
    query(session, f"source {path.name}")
    names = ["i(va)", "i(vc)"]
    zero = operating_point(session, names)
    into_a, into_c = [], []
    for bit in range(BITS):
        query(session, f"alter vmag{bit} 1")
        into_a.append(operating_point(session, names)["i(va)"])
        query(session, "alter vsign 1")
        into_c.append(operating_point(session, names)["i(vc)"])
        query(session, "alter vsign 0")
        query(session, f"alter vmag{bit} 0")
    into_a = bit_currents(zero["i(va)"], into_a)
    into_c = bit_currents(zero["i(vc)"], into_c)
    spread = max(abs(a - c) / max(abs(a), abs(c), 1e-15) for a, c in zip(into_a, into_c))
    report(f"bit currents into A and into C differ by at most {1e6 * spread:.3f} ppm of the bit")
    return tuple((a + c) / 2 for a, c in zip(into_a, into_c))


def core_resistors(session, workdir, header, netlist, report):
    """Rb, R1 and R2 of ln_core at the tester's lower input level and the output it gives."""
    output = measure.GAIN_NOMINAL * measure.LOW_INPUT
    path = Path(workdir) / "model_core.spice"
    path.write_text(deck("core.spice", header=header, netlist=netlist, input=f"{measure.LOW_INPUT:.12g}",
                         output=f"{output:.12g}"))
    query(session, f"source {path.name}")
    currents = operating_point(session, ["i(vinp)", "i(vinn)", "i(vout)"])
    # ngspice's source current flows into its positive node.
    balance = resistance(measure.LOW_INPUT, -currents["i(vinp)"])
    feedback_low = resistance(measure.LOW_INPUT, currents["i(vinn)"])
    feedback_high = resistance(output - measure.LOW_INPUT, -currents["i(vout)"])
    report(f"core resistors: Rb {balance:.3f} Ohm, R1 {feedback_low:.3f} Ohm, R2 {feedback_high:.3f} Ohm")
    return core_parameters(balance, feedback_low, feedback_high, measure.TESTER_OHMS)


# TRANSISTORS

def transistor_offsets(tester, codes, report):
    tester.set_source(measure.TESTER_OHMS)
    offsets = {}
    for code in codes:
        tester.set_code(code)
        low, high = tester.plateaus(2)
        result = measure.intercept(low, high)
        report(f"transistors, code {code:+d} at 50 Ohm: plateaus {low:.9f} V and {high:.9f} V, "
               f"gain {result.gain:.6f}, offset {1e6 * result.offset:+.3f} uV")
        offsets[code] = result.offset
    return offsets


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    def out(line):
        print(line, flush=True)

    started = time.monotonic()
    cpu_before = children_cpu()
    session = None
    try:
        workdir = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        session = NgspiceSession(workdir)
        tester = Tester(session, header, netlist, temp=float(environment("SIGNOFF_TEMP")))
        codes = (0, *CODES)
        transistors = transistor_offsets(tester, codes, out)

        _, out_low, out_high, level_a, level_c = held_amplifier(session, workdir, header, netlist, out)
        sample = mismatch_header(header, workdir / "header_mismatch.spice")
        out(f"mismatch sample {RIPPLE_SEED}, for the ripple:")
        ripple = held_amplifier(session, workdir, sample, netlist, out)[0]
        bits = dac_currents(session, workdir, header, netlist, level_a, level_c, out)
        gain, r_pos, r_neg = core_resistors(session, workdir, header, netlist, out)
        spice_cpu = session.close()

        parameters = Parameters(gain, transistors[0], r_pos, r_neg, bits, ripple, out_low, out_high)
        for line in parameters.report():
            out(line)
        model = model_offsets(run_model(parameters, codes, workdir, tester.schedule))
        for code in codes:
            out(f"code {code:+d}: model {1e6 * model[code]:+.3f} uV, transistors {1e6 * transistors[code]:+.3f} uV, "
                f"equation {1e6 * parameters.offset(code):+.3f} uV")
        worst, difference = worst_difference(model, transistors)
    except (ModelError, TesterError, MeasureError, ValueError) as error:
        if session is not None:
            session.close()
        out(f"MODEL FAIL: {error}")
        return 1

    # ngspice, iverilog and vvp together
    cpu = children_cpu() - cpu_before
    out(f"largest difference at code {worst:+d}; CPU {cpu:.1f} s, of which ngspice {spice_cpu:.1f} s; "
        f"wall {time.monotonic() - started:.1f} s")
    out(f"err_uv = {1e6 * difference:.3f}")
    out(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
