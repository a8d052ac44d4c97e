import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path
from string import Template

import measure

FIXTURE = Path(__file__).with_name("fixture.spice")
AMP = Path(__file__).resolve().parent.parent / "cells" / "ln_amp.spice"  # the top; the netlist holds its blocks
CODE_PINS = ["SIGN"] + [f"MAG{bit}" for bit in range(6, -1, -1)]
EDGE = 5e-9
INPUT_DELAY = 100e-9  # after the first window
INPUT_RAMP = 100e-9
MARKER = "@@ready"

# res_high_po body, about 30 C
SENSE_TC1 = 0.514e-3
SENSE_TC2 = 0.122e-5
SENSE_TNOM = 30.0

ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
    r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
    r"^Too (few|many) parameters for subcircuit")


class TesterError(Exception):
    pass


def errors(lines):
    return [line.strip() for line in lines if ERROR.search(line)]


# NGSPICE SESSION

class NgspiceSession:
    """One interactive ngspice process fed commands on stdin, so that its mismatch sample lasts the whole session."""

    def __init__(self, workdir, program="ngspice"):
        self.workdir = Path(workdir)
        self.log = open(self.workdir / "ngspice.log", "w")
        self.cpu_before = self._children_cpu()
        try:
            self.process = subprocess.Popen([program, "-p"], cwd=self.workdir, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            raise TesterError(f"{program} was not found on the PATH") from None
        self.closed = False

    @staticmethod
    def _children_cpu():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def command(self, line):
        """Run one command and return the lines that ngspice printed for it."""
        if self.closed:
            raise TesterError(f"ngspice session is closed before '{line}'")
        try:
            self.process.stdin.write(f"{line}\necho {MARKER}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise TesterError(f"ngspice ended before '{line}'") from None

        output = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                self.log.flush()
                raise TesterError(f"ngspice ended during '{line}'; see {self.log.name}")
            self.log.write(text)
            if text.strip() == MARKER:
                break
            output.append(text.rstrip("\n"))
        return output

    def close(self):
        """End the session and return the CPU seconds that ngspice spent."""
        if not self.closed:
            self.closed = True
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            rest = self.process.stdout.read()
            self.log.write(rest)
            self.process.wait()
            self.log.close()
        return self._children_cpu() - self.cpu_before


# FIXTURE

@dataclass
class Schedule:
    settle_first: int = 2  # periods from the operating point
    settle_step: int = 1  # periods after the input step
    # ngspice's devices are silent in transient, so 2 periods repeat within
    # 0.45 uV here; a tester must average measure.TESTER_PERIODS.
    average: int = 2  # periods a plateau
    # With the resized switch sets and the core extracted, every intercept of a
    # whole trim moved by at most 0.017 uV between 20 ns and 160 ns (tt seed 1,
    # ff_hot seed 3), and a sample took 39 % less CPU time.
    time_step: float = 160e-9
    max_step: float = 160e-9
    period: float = measure.PERIOD

    def first_window(self):
        start = self.settle_first * self.period + EDGE / 2
        return start, start + self.average * self.period

    def second_window(self):
        start = self.first_window()[1] + self.settle_step * self.period
        return start, start + self.average * self.period

    def stop(self, plateaus):
        window = self.first_window() if plateaus == 1 else self.second_window()
        return window[1] + self.max_step

    def periods(self, plateaus):
        if plateaus == 1:
            return self.settle_first + self.average
        return self.settle_first + self.settle_step + 2 * self.average


def fixture_deck(header, netlist, schedule):
    bits = []
    for pin in CODE_PINS:
        name = pin.lower()
        bits += [f"V{name} {pin}LEVEL 0 0", f"B{name} {pin}DRIVE 0 V = v(VDD)*v({pin}LEVEL)", f"R{name} {pin}DRIVE {pin} 100"]
    step_start = schedule.first_window()[1] + INPUT_DELAY
    return Template(FIXTURE.read_text()).substitute(
        header=header, netlist=netlist, amp=AMP, low=f"{measure.LOW_INPUT:.12g}", high=f"{measure.HIGH_INPUT:.12g}",
        step_start=f"{step_start:.12g}", step_end=f"{step_start + INPUT_RAMP:.12g}", edge=f"{EDGE:.12g}",
        high_time=f"{schedule.period / 2 - EDGE:.12g}", period=f"{schedule.period:.12g}", code_bits="\n".join(bits))


def kit_header(path, corner="tt", temp=27, vdd=1.8, seed=1, mismatch=False):
    """Model header for runs outside signoff; with mismatch, the corner's _mm section and its seed."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise TesterError(f"model library {library} is missing")
    switch = ".param MC_MM_SWITCH=1\n" if mismatch else ""
    section = f"{corner}_mm" if mismatch else corner
    Path(path).write_text(f"{switch}.lib \"{library}\" {section}\n.option seed={seed} reltol=1e-4\n.temp {temp}\n.param vdd={vdd}\n")
    return Path(path)


def sense_ratio(temp, reference):
    def resistance(t):
        return 1 + SENSE_TC1 * (t - SENSE_TNOM) + SENSE_TC2 * (t - SENSE_TNOM) ** 2
    return resistance(temp) / resistance(reference)


# TESTER

class Tester:
    """The production tester: sets code, source resistance, supply and temperature, and reads plateaus."""

    def __init__(self, session, header, netlist, schedule=None, temp=27.0):
        self.session = session
        self.schedule = schedule or Schedule()
        self.workdir = Path(session.workdir)
        self.temp = float(temp)
        self.reference_temp = float(temp)
        self.sense_reference = None
        self.runs = 0
        self.periods = 0
        self.ripple = None  # of the first window of the last transient

        for name in (header, netlist):
            if not Path(name).is_file():
                raise TesterError(f"{name} is missing")
        deck = self.workdir / "trim_fixture.spice"
        deck.write_text(fixture_deck(Path(header).resolve(), Path(netlist).resolve(), self.schedule))
        for line in ("set noaskquit", "set ngbehavior=hsa", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                     "set numdgt=12", f"source {deck.name}", "save v(out) v(tsense)"):
            self.command(line)

    def command(self, line):
        found = errors(self.session.command(line))
        if found:
            raise TesterError(f"ngspice reported during '{line}': " + " | ".join(found[:3]))

    def set_code(self, code):
        for pin, level in measure.code_bits(code).items():
            self.command(f"alter v{pin.lower()} {level}")

    def set_source(self, ohms):
        self.command(f"alter rsource {ohms:.12g}")

    def set_test_offset(self, volts):
        self.command(f"alter vtestoffset {volts:.12g}")

    def set_supply(self, vdd):
        self.command(f"alter vdd {vdd:.12g}")

    def set_temperature(self, temp):
        self.command(f"option temp={temp:.12g}")
        self.temp = float(temp)

    def plateaus(self, count):
        """OUT averaged over whole periods: 15 mV, then 30 mV when count is 2."""
        if count not in (1, 2):
            raise TesterError(f"a transient holds one or two plateaus, not {count}")
        schedule = self.schedule
        self.runs += 1
        name = f"plateau_{self.runs:03d}.txt"
        path = self.workdir / name
        if path.exists():
            path.unlink()

        self.command(f"tran {schedule.time_step:.12g} {schedule.stop(count):.12g} 0 {schedule.max_step:.12g}")
        self.command(f"wrdata {name} v(out) v(tsense)")
        self.command("destroy all")
        self.periods += schedule.periods(count)

        if not path.is_file():
            raise TesterError(f"ngspice wrote no {name}")
        try:
            waveform = measure.read_waveform(path.read_text(), ["v(out)", "v(tsense)"], schedule.max_step)
            windows = [schedule.first_window(), schedule.second_window()][:count]
            # Each window's later periods against its first, so the input step before it does not count.
            for start, stop in windows:
                moving = measure.period_difference_rms(waveform["time"], waveform["v(out)"], start + schedule.period, stop, schedule.period)
                if moving > measure.CYCLE_LIMIT:
                    raise measure.MeasureError(f"OUT moves by {1e3 * moving:.3f} mV rms from one period to the next in "
                                               f"the window from {1e6 * start:.2f} us: not settled, or a limit cycle")
            levels = [measure.window_average(waveform["time"], waveform["v(out)"], *window) for window in windows]
            first_rise = windows[0][0] - EDGE / 2
            self.ripple = measure.chopper_ripple(waveform["time"], waveform["v(out)"], first_rise, schedule.average,
                                                 schedule.period)
            sense = measure.window_average(waveform["time"], waveform["v(tsense)"], *windows[0])
        except measure.MeasureError as error:
            raise TesterError(f"{name}: {error}") from None
        self._check_temperature(sense)
        return levels

    def _check_temperature(self, sense):
        # A temperature change that the models ignore would pass the held rows at the trim temperature.
        if self.sense_reference is None:
            if self.temp != self.reference_temp:
                raise TesterError("the first transient must run at the trim temperature")
            self.sense_reference = sense
            return
        measured = sense / self.sense_reference - 1
        expected = sense_ratio(self.temp, self.reference_temp) - 1
        if abs(measured - expected) > 0.25 * abs(expected) + 1e-3:
            raise TesterError(f"sense resistor moved {100 * measured:+.2f} % at {self.temp:g} C, expected {100 * expected:+.2f} %: "
                              "the models did not follow the temperature")

    def close(self):
        return self.session.close()
