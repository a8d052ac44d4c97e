#!/usr/bin/env python3
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import post  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "trim"))
import measure  # noqa: E402
from tester import Schedule  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SIZE = (5.0, 3.2)


def found(run, bench, corner, name):
    matches = sorted(glob.glob(os.path.join(run, "spec", bench, f"{corner}*", name)))
    if not matches:
        raise SystemExit(f"no {name} of bench {bench} at {corner} under {run}")
    return matches[0]


def clocked(path):
    data = post.read_columns(path, 4)
    time, value, clock, level = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    return time, value, post.rising_edges(time, clock, (clock.max() + clock.min()) / 2), level


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


# OUT AGAINST INPUT

def transfer(run, folder):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, out, edges, level = clocked(found(run, "gain", corner, "gain.txt"))
        points = post.plateaus(time, out, edges, level)
        inputs = np.array([p[0] for p in points]) * 1e3
        outputs = np.array([p[1] for p in points])
        error = post.slope_error_pct(points[0], points[-1])
        axis.plot(inputs, outputs, "o-", label=f"{corner}: gain error {error:.3f} %")
    line = np.array([0, 160])
    axis.plot(line, line / 100, ":", color="grey", label="10 V/V")
    axis.set_xlabel("VINP - VINN (mV)")
    axis.set_ylabel("OUT (V)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, os.path.join(folder, "plot_transfer.png"))


# OFFSET AGAINST TRIM CODE

def trim_code(run, folder):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = post.read_columns(found(run, "dac", corner, "dac.txt"), 3)
        codes, out, gain = post.dac_staircase(data[:, 0], data[:, 1], data[:, 2])
        offset = (out - out[codes == 0][0]) / gain
        axis.plot(codes, offset * 1e6, label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("input-referred correction (uV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, os.path.join(folder, "plot_trim_code.png"))


# LOOP GAIN IN EACH HELD PHASE

def loop(run, folder):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5.0, 4.2), sharex=True)
    for phase_name in ("high", "low"):
        voltage_run = post.read_columns(found(run, "loop", "tt", f"loop_{phase_name}_v.txt"), 5)
        current_run = post.read_columns(found(run, "loop", "tt", f"loop_{phase_name}_i.txt"), 3)
        gain = post.tian_loop_gain(voltage_run, current_run)
        frequency = voltage_run[:, 0]
        margin, crossing = post.phase_margin(frequency, gain)
        label = f"clock {phase_name}: {margin:.1f} deg at {crossing / 1e6:.2f} MHz"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.axhline(0, color="grey", lw=0.5)
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3)
    save(figure, os.path.join(folder, "plot_loop.png"))


# OFFSET OVER THE SEEDS

def offsets(run, folder):
    values = {}
    with open(os.path.join(run, "spec", "values.csv")) as table:
        for row in csv.DictReader(table):
            corner = row["where"].split()[0]
            values.setdefault(row["row"], {}).setdefault(corner, []).append(float(row["value"]))
    figure, axis = plt.subplots(figsize=SIZE)
    for index, (row, marker) in enumerate((("offset_untrimmed", "o"), ("offset_trimmed", "s"), ("offset_held", "^"))):
        if row not in values:
            raise SystemExit(f"values.csv has no row {row}")
        for position, corner in enumerate(CORNERS):
            seeds = values[row].get(corner, [])
            axis.plot(np.full(len(seeds), position + 0.25 * (index - 1)), seeds, marker, color=f"C{index}",
                      label=row.replace("offset_", "") if position == 0 else None)
    axis.axhline(10, color="C1", ls=":", lw=1)
    axis.axhline(40, color="C2", ls=":", lw=1)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("|offset| (uV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, os.path.join(folder, "plot_offsets.png"))


# RIPPLE AT THE CLOCK
# The nominal circuit has none; under mismatch the trim's code-0 transient
# shows it, two whole periods after its settling.

def ripple(run, folder):
    logs = sorted(glob.glob(os.path.join(run, "spec", "trim", "tt*", "plateau_001.txt")))
    if not logs:
        raise SystemExit(f"no trim plateaus at tt under {run}")
    schedule = Schedule()
    start = schedule.first_window()[0]
    stop = start + 2 * schedule.period
    figure, axis = plt.subplots(figsize=SIZE)
    for path in logs:
        waveform = measure.read_waveform(open(path).read(), ["v(out)", "v(tsense)"])
        time, out = waveform["time"], waveform["v(out)"]
        window = (time >= start) & (time <= stop)
        mean = measure.window_average(time, out, start, stop)
        sample = re.search(r"sample_(\d+)", path).group(1)
        axis.plot((time[window] - start) * 1e6, (out[window] - mean) * 1e3, label=f"seed {sample}")
    axis.set_xlabel("time from a rising CLK edge (us), 15 mV in, code 0")
    axis.set_ylabel("OUT less its mean (mV)")
    axis.legend(fontsize=7, ncol=3)
    axis.grid(alpha=0.3)
    save(figure, os.path.join(folder, "plot_ripple.png"))


# RESISTANCE BALANCING

def balance(run, folder):
    found_values = {"balanced": [], "bypassed": []}
    for log in sorted(glob.glob(os.path.join(run, "spec", "balance", "*", "command.log"))):
        text = open(log).read()
        for name in found_values:
            match = re.search(rf"^offset_{name}_uv = (\S+)$", text, re.M)
            if not match:
                raise SystemExit(f"{log} has no offset_{name}_uv")
            found_values[name].append(float(match.group(1)))
    if not found_values["balanced"]:
        raise SystemExit(f"no balance runs under {run}")
    figure, axis = plt.subplots(figsize=SIZE)
    seeds = np.arange(1, len(found_values["balanced"]) + 1)
    axis.plot(seeds, found_values["balanced"], "o", label="Rb in place")
    axis.plot(seeds, found_values["bypassed"], "x", label="Rb bypassed")
    axis.set_xlabel("mismatch seed, tt")
    axis.set_ylabel("untrimmed offset (uV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, os.path.join(folder, "plot_balance.png"))


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: datasheet_plots.py SIGNOFF_RUN DOC_FOLDER [BALANCE_RUN]", file=sys.stderr)
        return 2
    run, folder = argv[1], argv[2]
    transfer(run, folder)
    trim_code(run, folder)
    loop(run, folder)
    offsets(run, folder)
    ripple(run, folder)
    if len(argv) == 4:
        balance(argv[3], folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
