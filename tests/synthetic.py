import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

PERIOD = 1 / 64e3
EDGE = 5e-9
RB = 900.0
SENSE_AT_27 = 0.233


@dataclass
class Amplifier:
    """Known answers: OUT = gain (VIN + offset) plus a chopper square wave."""
    offset: float  # input-referred at the trim conditions, V
    gain: float = 10.0
    lsb: float = 2.44e-9
    ripple: float = 15e-3
    dac_polarity: int = 1
    drift: dict = field(default_factory=dict)  # (vdd, temp) to added offset
    code_error: dict = field(default_factory=dict)  # code to added offset
    noise: float = 0.0  # white input-referred floor, V/rtHz
    seed: int = 1
    oscillation: float = 0.0  # amplitude of a 6.1 MHz limit cycle at OUT, V

    def input_offset(self, code, source_ohms, vdd, temp):
        offset = self.offset + self.drift.get((vdd, temp), 0.0) + self.code_error.get(code, 0.0)
        if code > 0:
            offset += self.dac_polarity * code * self.lsb * (RB + source_ohms)
        elif code < 0:
            offset += self.dac_polarity * code * self.lsb * RB
        return offset


def sense(temp):
    # res_high_po body about 30 C
    def resistance(t):
        return 1 + 0.514e-3 * (t - 30) + 1.22e-6 * (t - 30) ** 2
    return SENSE_AT_27 * resistance(temp) / resistance(27)


class FakeSession:
    """Answers the tester's commands like ngspice, writing wrdata files from an Amplifier."""

    def __init__(self, workdir, amplifier, fault=None, fault_run=1, follows_temperature=True):
        self.workdir = Path(workdir)
        self.amplifier = amplifier
        self.random = np.random.default_rng(amplifier.seed)
        self.test_offset = 0.0
        self.fault = fault
        self.fault_run = fault_run
        self.follows_temperature = follows_temperature
        self.levels = {"sign": 0, **{f"mag{bit}": 0 for bit in range(7)}}
        self.source_ohms = 50.0
        self.vdd = 1.8
        self.temp = 27.0
        self.runs = 0
        self.pwl = None
        self.transient = None
        self.commands = []
        self.closed = False

    @property
    def code(self):
        magnitude = sum(self.levels[f"mag{bit}"] << bit for bit in range(7))
        return -magnitude if self.levels["sign"] else magnitude

    def command(self, line):
        self.commands.append(line)
        words = line.split()
        if words[0] in ("set", "save", "destroy", "echo"):
            return []
        if words[0] == "source":
            deck = (self.workdir / words[1]).read_text()
            points = re.search(r"^Vin SRC 0 PWL\(([^)]*)\)", deck, re.M).group(1).split()
            self.pwl = (np.array(points[0::2], dtype=float), np.array(points[1::2], dtype=float))
            return []
        if words[0] == "alter":
            name, value = words[1], float(words[2])
            if name == "rsource":
                self.source_ohms = value
            elif name == "vtestoffset":
                self.test_offset = value
            elif name == "vdd":
                self.vdd = value
            elif name[1:] in self.levels:
                self.levels[name[1:]] = int(value)
            else:
                raise AssertionError(f"fake cannot alter {name}")
            return []
        if words[0] == "option" and words[1].startswith("temp="):
            self.temp = float(words[1].split("=")[1])
            return []
        if words[0] == "tran":
            self.runs += 1
            self.transient = [float(word) for word in words[1:]]
            if self.fault == "error" and self.runs == self.fault_run:
                return ["doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1.25e-19: trouble with node \"xdut.d1\"",
                        "tran simulation(s) aborted"]
            return []
        if words[0] == "wrdata":
            self._write(words[1])
            return []
        raise AssertionError(f"fake has no command {line!r}")

    def _write(self, name):
        if self.fault == "no_file" and self.runs == self.fault_run:
            return
        step, stop, _, max_step = self.transient
        edges = np.arange(0, stop, PERIOD / 2)
        # breakpoints at the clock and input corners, as ngspice places them
        grid = np.union1d(np.arange(0, stop, max_step), np.concatenate((edges, edges + EDGE, self.pwl[0])))
        time = np.append(grid[grid < stop], stop)

        amplifier = self.amplifier
        offset = amplifier.input_offset(self.code, self.source_ohms, self.vdd, self.temp)
        phase = np.mod(time, PERIOD)
        ripple = np.interp(phase, [0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE, PERIOD], [-1, 1, 1, -1, -1]) * amplifier.ripple
        # White noise averaged over each clock period has floor sqrt(fclk / 2)
        # rms, so a constant a period gives whole-period means the right spread.
        periods = np.floor(time / PERIOD).astype(int)
        period_noise = self.random.normal(0.0, amplifier.noise * np.sqrt(0.5 / PERIOD), periods.max() + 1)
        out = amplifier.gain * (np.interp(time, *self.pwl) + self.test_offset + offset + period_noise[periods]) + ripple
        out += amplifier.oscillation * np.sin(2 * np.pi * 6.1e6 * time)
        temp = self.temp if self.follows_temperature else 27.0

        lines = [f" {'time':<20}{'v(out)':<20}{'v(tsense)':<20}"]
        lines += [f" {t:.12e}  {v:.12e}  {sense(temp):.12e} " for t, v in zip(time, out)]
        if self.runs == self.fault_run:
            if self.fault == "garbled":
                lines[40] = lines[40].replace("e-", "x-", 1)
            elif self.fault == "missing":
                del lines[60]
            elif self.fault == "truncated":
                lines = lines[:len(lines) // 2]
        (self.workdir / name).write_text("\n".join(lines) + "\n")

    def close(self):
        self.closed = True
        return 0.0
