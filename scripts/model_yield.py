#!/usr/bin/env python3
import argparse
import csv
import math
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))
sys.path.insert(0, str(ROOT / "model"))
import ln_trim  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from model_bench import MODEL, ModelError, Parameters  # noqa: E402
from tester import Schedule  # noqa: E402

BENCH = ROOT / "model" / "ln_amp_yield_bench.sv"
DEFAULT_VALUES = ROOT / "build" / "signoff" / "ledger_null" / "spec" / "values.csv"
DEFAULT_WORKDIR = ROOT / "build" / "model_yield"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
UNITS = {"offset_untrimmed": "uV", "offset_trimmed": "uV", "offset_held": "uV", "trim_step": "uV", "gain_error": "%",
         "chopper_ripple": "mV"}
REQUIRED = ("offset_untrimmed", "offset_trimmed", "offset_held", "trim_step")

PARTS = 1000
SEED = 1
TRIMMED_LIMIT = 10e-6
HELD_LIMIT = 40e-6
HELD_STRETCH = 20e-6
# The specification's limit, taken as the rms spread when no gain_error row was read, so it errs wide.
GAIN_ERROR_DEFAULT = 0.5e-2
NOMINAL_BITS = (2.441e-9, 4.883e-9, 9.766e-9, 19.53e-9, 39.06e-9, 78.13e-9, 156.25e-9)  # A, the model's defaults
TRIM_SUPPLY = 1.8
TRIM_TEMPERATURE = 27.0
BATCH_LIMIT = 20  # Icarus batches before a trim that has not ended fails


class YieldError(Exception):
    pass


# SPREADS FROM SIGNOFF VALUES

@dataclass
class Spreads:
    untrimmed: float  # V rms
    lsb: float  # A, mean over the samples
    lsb_spread: float  # relative, one sigma
    gain_error: float  # relative rms
    drift: float  # V rms, held conditions against the trim conditions
    ripple: float = 0.0  # V rms at OUT, clock high less clock low
    counts: dict = field(default_factory=dict)  # samples read a row
    notes: list = field(default_factory=list)


def read_values(paths):
    """Rows of one or more signoff values.csv files, as row name to a list of (sample, value in the row's unit)."""
    rows = {}
    for index, path in enumerate(paths):
        path = Path(path)
        if not path.is_file():
            raise YieldError(f"{path} is missing")
        with path.open(newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != COLUMNS:
                raise YieldError(f"{path}: header is {header}, expected {COLUMNS}")
            for number, fields in enumerate(reader, start=2):
                if not fields:
                    continue
                if len(fields) != len(COLUMNS):
                    raise YieldError(f"{path} line {number} has {len(fields)} fields: {fields}")
                name, where, text, unit, _ = fields
                if name not in UNITS:
                    continue
                try:
                    value = float(text)
                except ValueError:
                    raise YieldError(f"{path} line {number}: {name} is not a number: {text!r}") from None
                if not math.isfinite(value):
                    raise YieldError(f"{path} line {number}: {name} is {value}")
                if unit != UNITS[name]:
                    raise YieldError(f"{path} line {number}: {name} in {unit!r}, expected {UNITS[name]}")
                # The same sample name in two files is two samples.
                rows.setdefault(name, []).append(((index, where), value))
    return rows


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def spreads(rows):
    """Spreads for the model parts, from the transistor samples' rows."""
    missing = [name for name in REQUIRED if not rows.get(name)]
    if missing:
        raise YieldError(f"no {', '.join(missing)} rows in the values read")
    notes = []
    micro = 1e-6

    untrimmed = rms([value for _, value in rows["offset_untrimmed"]]) * micro

    # The model has no supply or temperature term, so the held conditions add a
    # drift whose variance is that of the held offset less the trimmed one.
    trimmed = dict(rows["offset_trimmed"])
    held = dict(rows["offset_held"])
    paired = [sample for sample in held if sample in trimmed]
    if not paired:
        raise YieldError("no sample has both offset_held and offset_trimmed")
    variance = np.mean([held[sample] ** 2 - trimmed[sample] ** 2 for sample in paired])
    drift = math.sqrt(max(float(variance), 0.0)) * micro

    # The dac bench prints the positive sign's step first, through Rb and 50 Ohm.
    steps = {}
    for sample, value in rows["trim_step"]:
        steps.setdefault(sample, []).append(value)
    lsbs = []
    for sample, pair in steps.items():
        if len(pair) != 2:
            raise YieldError(f"sample {sample[1]!r} has {len(pair)} trim_step rows, expected one for each sign")
        positive, negative = (value * micro for value in pair)
        if not positive > 0 or not negative > 0:
            raise YieldError(f"sample {sample[1]!r} has a trim step that is not positive")
        lsbs.append((positive / (measure.BALANCE_OHMS + measure.TESTER_OHMS) + negative / measure.BALANCE_OHMS) / 2)
    if len(lsbs) < 2:
        raise YieldError(f"{len(lsbs)} trim_step samples, at least 2 are needed for a spread")
    lsb = float(np.mean(lsbs))
    lsb_spread = float(np.std(lsbs, ddof=1)) / lsb

    if rows.get("gain_error"):
        gain_error = rms([value for _, value in rows["gain_error"]]) * 1e-2
    else:
        gain_error = GAIN_ERROR_DEFAULT
        notes.append(f"no gain_error rows: gain error drawn with the default {100 * GAIN_ERROR_DEFAULT:g} % rms")

    # The row prints magnitudes; the sign follows the mismatch, so a part's
    # ripple is a zero-mean normal of the magnitudes' rms.
    if rows.get("chopper_ripple"):
        ripple = rms([value for _, value in rows["chopper_ripple"]]) * 1e-3
    else:
        ripple = 0.0
        notes.append("no chopper_ripple rows: the parts carry no ripple")

    counts = {name: len(rows.get(name, [])) for name in UNITS}
    counts["trim_step"] = len(lsbs)
    counts["offset_held"] = len(paired)
    return Spreads(untrimmed, lsb, lsb_spread, gain_error, drift, ripple, counts, notes)


# MODEL PARTS

@dataclass
class Part:
    gain: float
    vos0: float  # V, input-referred
    scale: float  # bit currents against the model's defaults
    drift: float  # V, input-referred, at every held condition
    ripple: float = 0.0  # V at OUT, clock high less clock low

    def parameters(self, source_ohms):
        bits = tuple(self.scale * current for current in NOMINAL_BITS)
        return Parameters(self.gain, self.vos0, measure.BALANCE_OHMS + source_ohms, measure.BALANCE_OHMS, bits,
                          self.ripple, 0.0, 1.8)


def draw(spreads, parts=PARTS, seed=SEED):
    """Model parts with a fixed seed; every draw is a normal."""
    random = np.random.default_rng(seed)
    vos0 = random.normal(0.0, spreads.untrimmed, parts)
    scale = random.normal(spreads.lsb / NOMINAL_BITS[0], spreads.lsb_spread * spreads.lsb / NOMINAL_BITS[0], parts)
    gain = measure.GAIN_NOMINAL * (1 + random.normal(0.0, spreads.gain_error, parts))
    drift = random.normal(0.0, spreads.drift, parts)
    ripple = random.normal(0.0, spreads.ripple, parts)
    return [Part(float(g), float(v), float(s), float(d), float(r)) for g, v, s, d, r in zip(gain, vos0, scale, drift, ripple)]


# ICARUS BATCH

@dataclass
class Request:
    code: int
    source: float  # Ohm
    levels: tuple  # V at INP for the two plateaus


def instance_lines(parts, source_ohms):
    lines = []
    for index, part in enumerate(parts):
        values = part.parameters(source_ohms).overrides()
        overrides = ", ".join(f".{name}({value:.17g})" for name, value in values.items())
        lines.append(f"ln_amp_model #({overrides}) part_{index} (.inp(inp[{index}]), .inn(inn), .clk(clk), "
                     f".sign(sign[{index}]), .mag(mag[{index}]), .out(out[{index}]));")
    return "\n".join(lines) + "\n"


def read_batch(text, count):
    """Whole-period means of OUT, low and high plateau, for each part of a batch in order."""
    if "$finish called" not in text:
        raise YieldError("the batch bench did not finish")
    means = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or "$finish called" in line:
            continue
        try:
            if fields[0] != "part" or len(fields) != 4 or int(fields[1]) != len(means):
                raise ValueError
            low, high = float(fields[2]), float(fields[3])
            if not (math.isfinite(low) and math.isfinite(high)):
                raise ValueError
        except ValueError:
            raise YieldError(f"batch output line is garbled: {line.strip()!r}") from None
        means.append((low, high))
    if len(means) != count:
        raise YieldError(f"batch output holds {len(means)} parts, expected {count}")
    return means


def run_batch(parts, requests, workdir, schedule):
    """All requests at one source resistance in one Icarus run; means in the order given."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise YieldError(f"{tool} was not found on the PATH")
    sources = {request.source for request in requests}
    if len(sources) != 1 or len(parts) != len(requests) or not parts:
        raise YieldError("a batch runs one or more parts at one source resistance")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "yield_parts.svh").write_text(instance_lines(parts, sources.pop()))
    inputs = [f"{index} {request.code} {request.levels[0]:.17g} {request.levels[1]:.17g}"
              for index, request in enumerate(requests)]
    (workdir / "inputs.txt").write_text("\n".join(inputs) + "\n")

    binary = workdir / "yield_bench.vvp"
    settings = {"PARTS": len(parts), "PERIOD": f"{schedule.period:.17g}", "SETTLE_FIRST": schedule.settle_first,
                "SETTLE_STEP": schedule.settle_step, "AVERAGE": schedule.average}
    command = ["iverilog", "-g2012", "-Wall", "-I", str(workdir), "-o", str(binary), "-s", "ln_amp_yield_bench"]
    command += [f"-Pln_amp_yield_bench.{name}={value}" for name, value in settings.items()]
    compiled = subprocess.run(command + [str(MODEL), str(BENCH)], capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise YieldError(f"iverilog failed: {(compiled.stderr or compiled.stdout).strip()[:400]}")
    simulated = subprocess.run(["vvp", "-n", str(binary), "+inputs=inputs.txt"], capture_output=True, text=True,
                               cwd=workdir)
    (workdir / "batch_run.txt").write_text(simulated.stdout)
    errors = [line for line in simulated.stdout.splitlines() if line.startswith("ERROR")]
    if simulated.returncode != 0 or errors or simulated.stderr.strip():
        raise YieldError(f"vvp failed: {(' | '.join(errors) or simulated.stderr or simulated.stdout).strip()[-400:]}")
    return read_batch(simulated.stdout, len(parts))


# TESTER ON THE MODEL

class Pending(Exception):
    def __init__(self, request):
        super().__init__("plateau not yet simulated")
        self.request = request


def plateau_noise(periods, floor):
    """rms input-referred noise of one plateau's mean; the intercept carries sqrt(5) of these."""
    return measure.intercept_noise(periods, floor) / math.sqrt(5)


class PartTester:
    """Tester on one model part. It answers plateaus from the batches run so
    far and stops the trim at the first plateau still to be simulated, so
    that every part's trim can be replayed up to its next batch."""

    def __init__(self, index, part, answers, schedule, floor, seed):
        self.index = index
        self.part = part
        self.answers = answers
        self.schedule = schedule
        self.floor = floor
        self.seed = seed
        self.code = 0
        self.source = measure.TESTER_OHMS
        self.supply = TRIM_SUPPLY
        self.temperature = TRIM_TEMPERATURE
        self.test_offset = 0.0
        self.runs = 0
        self.periods = 0
        self.ripple = part.ripple  # the model's square wave is its parameter

    def set_code(self, code):
        measure.code_bits(code)
        self.code = int(code)

    def set_source(self, ohms):
        self.source = float(ohms)

    def set_test_offset(self, volts):
        self.test_offset = float(volts)

    def set_supply(self, vdd):
        self.supply = float(vdd)

    def set_temperature(self, temp):
        self.temperature = float(temp)

    def request(self):
        # The held drift and the test offset both sit in series with INP.
        held = self.supply != TRIM_SUPPLY or self.temperature != TRIM_TEMPERATURE
        offset = self.test_offset + (self.part.drift if held else 0.0)
        # One normal a plateau has the spread of a mean of per-period white noise.
        random = np.random.default_rng([self.seed, self.index, self.runs])
        noise = random.normal(0.0, plateau_noise(self.schedule.average, self.floor), 2) if self.floor > 0 else (0.0, 0.0)
        levels = (measure.LOW_INPUT + offset + noise[0], measure.HIGH_INPUT + offset + noise[1])
        return Request(self.code, self.source, levels)

    def plateaus(self, count):
        if count not in (1, 2):
            raise YieldError(f"a plateau run holds one or two plateaus, not {count}")
        if self.runs >= len(self.answers):
            raise Pending(self.request())
        levels = self.answers[self.runs]
        self.runs += 1
        self.periods += self.schedule.periods(count)
        return list(levels[:count])

    def close(self):
        return 0.0


@dataclass
class Outcome:
    code: int = 0
    untrimmed: float = math.nan  # V, magnitudes
    trimmed: float = math.nan
    held: float = math.nan
    failure: str = ""


def trim_parts(parts, workdir, schedule, floor=measure.NOISE_FLOOR, seed=SEED, test_offsets=None, report=print):
    """Run ln_trim.trim on every part, one Icarus run for each source resistance a round needs."""
    answers = [[] for _ in parts]
    outcomes = [None] * len(parts)
    test_offsets = test_offsets or [0.0] * len(parts)
    for batch in range(BATCH_LIMIT):
        requests = {}
        for index, part in enumerate(parts):
            if outcomes[index] is not None:
                continue
            tester = PartTester(index, part, answers[index], schedule, floor, seed)
            try:
                result = ln_trim.trim(tester, lambda line: None, test_offsets[index])
            except Pending as pending:
                requests[index] = pending.request
                continue
            except MeasureError as error:
                outcomes[index] = Outcome(tester.code, failure=str(error))
                continue
            outcomes[index] = Outcome(result.code, result.offset_untrimmed, result.offset_trimmed, result.offset_held,
                                      result.failure)
        if not requests:
            return outcomes

        for source in sorted({request.source for request in requests.values()}):
            indices = [index for index, request in requests.items() if request.source == source]
            means = run_batch([parts[index] for index in indices], [requests[index] for index in indices],
                              workdir, schedule)
            for index, levels in zip(indices, means):
                answers[index].append(levels)
            report(f"batch {batch + 1}: {len(indices)} parts at {source:g} Ohm")
    raise YieldError(f"trims still running after {BATCH_LIMIT} batches")


# FIGURES

def share(values, limit):
    """Parts strictly below the limit, and all parts; a missing figure counts as a miss."""
    values = np.asarray(values, dtype=float)
    return int(np.sum(values < limit)), len(values)


def worst(outcomes, name):
    """Index of the part with the largest figure; a part without the figure comes first."""
    if not outcomes:
        raise YieldError("no parts")
    values = [getattr(outcome, name) for outcome in outcomes]
    missing = [index for index, value in enumerate(values) if math.isnan(value)]
    if missing:
        return missing[0]
    return int(np.argmax(values))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Production trim yield of ln_amp on the real-number model.")
    parser.add_argument("values", nargs="*", type=Path, default=[DEFAULT_VALUES], help="signoff values.csv files")
    parser.add_argument("--parts", type=int, default=PARTS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--test-offset", action="store_true",
                        help="trim with the test input of the trim bench in series with INP, alternating sign")
    parser.add_argument("--workdir", type=Path, default=DEFAULT_WORKDIR)
    options = parser.parse_args(arguments)

    def out(line):
        print(line, flush=True)

    started = time.monotonic()
    try:
        if options.parts < 1:
            raise YieldError(f"{options.parts} parts")
        found = spreads(read_values(options.values))
        for path in options.values:
            out(f"values read: {path}")
        out("samples: " + ", ".join(f"{name} {count}" for name, count in found.counts.items()))
        for note in found.notes:
            out(f"NOTE {note}")
        out(f"untrimmed offset {1e6 * found.untrimmed:.3f} uV rms, held drift {1e6 * found.drift:.3f} uV rms, "
            f"LSB {1e9 * found.lsb:.4f} nA with {100 * found.lsb_spread:.3f} % spread, "
            f"gain error {100 * found.gain_error:.3f} % rms, chopper ripple {1e3 * found.ripple:.3f} mV rms at OUT")
        out("NOTE the model has no supply or temperature term: every held condition adds the part's drift draw at INP")

        parts = draw(found, options.parts, options.seed)
        test_offsets = [ln_trim.offset_for_seed(index + 1) if options.test_offset else 0.0 for index in range(len(parts))]
        schedule = Schedule(average=measure.TESTER_PERIODS)
        out(f"{len(parts)} parts, seed {options.seed}, {schedule.average} periods a plateau, noise floor "
            f"{1e9 * measure.NOISE_FLOOR:g} nV/rtHz, test offset {'+-150 uV' if options.test_offset else 'none'}")
        outcomes = trim_parts(parts, options.workdir, schedule, seed=options.seed, test_offsets=test_offsets, report=out)
    except (YieldError, ModelError, MeasureError) as error:
        out(f"YIELD FAIL: {error}")
        return 1

    options.workdir.mkdir(parents=True, exist_ok=True)
    with (options.workdir / "parts.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["part", "vos0_uv", "gain", "scale", "drift_uv", "ripple_mv", "code", "untrimmed_uv", "trimmed_uv",
                         "held_uv", "failure"])
        for index, (part, outcome) in enumerate(zip(parts, outcomes)):
            writer.writerow([index, f"{1e6 * part.vos0:.4f}", f"{part.gain:.6f}", f"{part.scale:.6f}",
                             f"{1e6 * part.drift:.4f}", f"{1e3 * part.ripple:.4f}", outcome.code, f"{1e6 * outcome.untrimmed:.4f}",
                             f"{1e6 * outcome.trimmed:.4f}", f"{1e6 * outcome.held:.4f}", outcome.failure])

    failed = [outcome for outcome in outcomes if outcome.failure]
    # A part whose trim failed misses both rows, whatever its figures.
    trimmed = [math.nan if outcome.failure else outcome.trimmed for outcome in outcomes]
    held = [math.nan if outcome.failure else outcome.held for outcome in outcomes]
    for label, values, limit in (("trimmed", trimmed, TRIMMED_LIMIT), ("held", held, HELD_LIMIT),
                                 ("held", held, HELD_STRETCH)):
        within, total = share(values, limit)
        out(f"{label} below {1e6 * limit:g} uV: {within} of {total} parts ({100 * within / total:.1f} %)")
    # An ADC that samples OUT at an arbitrary time sees half the ripple as error.
    sampled = np.array([abs(part.ripple) / 2 / part.gain for part in parts])
    within, total = share(sampled, TRIMMED_LIMIT)
    out(f"half the ripple, input-referred, below {1e6 * TRIMMED_LIMIT:g} uV: {within} of {total} parts "
        f"(largest {1e6 * sampled.max():.1f} uV); whole chopper periods must be averaged")
    out(f"trims failed: {len(failed)}" + (f", first: {failed[0].failure}" if failed else ""))
    for name in ("untrimmed", "trimmed", "held"):
        index = worst(outcomes, name)
        outcome = outcomes[index]
        out(f"worst {name}: part {index}, {1e6 * getattr(outcome, name):.3f} uV at code {outcome.code:+d}")
    out(f"CPU {children_cpu():.1f} s in Icarus, wall {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
