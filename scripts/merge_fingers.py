#!/usr/bin/env python3
"""Magic's extracted netlist of a block with its parallel fingers merged, for simulation."""
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZES = ("ad", "as", "pd", "ps")


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class MergeError(Exception):
    pass


def spice_number(text):
    """A SPICE value such as 1.2k or 3e-6, without units after the suffix."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_device(line):
    """Name, nodes, model and parameters of one X line with a kit MOS, or None."""
    words = line.split()
    models = [index for index, word in enumerate(words) if MOS.match(word)]
    if not words[0].upper().startswith("X") or not models:
        return None
    at = models[0]
    if at != 5:
        raise MergeError(f"a MOS needs four nodes: {line.strip()}")
    parameters = OrderedDict()
    for word in words[at + 1:]:
        if "=" not in word:
            raise MergeError(f"garbled parameter {word!r}: {line.strip()}")
        key, value = word.split("=", 1)
        try:
            parameters[key.lower()] = spice_number(value)
        except ValueError:
            raise MergeError(f"parameter {word!r} is not a number: {line.strip()}") from None
    for key in ("w", "l", *SIZES):
        if key not in parameters:
            raise MergeError(f"no {key}: {line.strip()}")
    if "m" in parameters or "mult" in parameters:
        raise MergeError(f"already multiplied: {line.strip()}")
    return words[0], words[1:5], words[at], parameters


def merge(text):
    """The netlist with every set of parallel fingers as one device of m = mult = N.

    Fingers are parallel when they share model, W, L, gate, bulk and the pair
    of drain and source in either order. A device whose four nodes are one
    net (a shorted dummy) carries no current and is left out. The kit scales
    a device's mismatch by sqrt(W L mult), so one draw of mult = N has the
    spread of N fingers summed."""
    lines = text.splitlines()
    groups = OrderedDict()
    first_line = {}
    body = []
    for number, line in enumerate(lines):
        device = parse_device(line) if line.strip() else None
        if device is None:
            body.append(line)
            continue
        name, nodes, model, parameters = device
        drain, gate, source, bulk = nodes
        if len(set(nodes)) == 1:
            continue
        key = (model, parameters["w"], parameters["l"], gate, bulk, tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = []
            first_line[key] = len(body)
            body.append(None)
        groups[key].append((name, drain, source, parameters))

    merged = []
    for index, line in enumerate(body):
        if line is not None:
            merged.append(line)
            continue
        key = next(key for key, at in first_line.items() if at == index)
        fingers = groups[key]
        name, drain, source, _ = fingers[0]
        model, width, length, gate, bulk, _ = key
        count = len(fingers)
        # a finger drawn the other way round has its drain and source sizes swapped
        swapped = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
        sizes = {size: sum(finger[3][size if finger[1] == drain else swapped[size]] for finger in fingers) / count
                 for size in SIZES}
        words = [name, drain, gate, source, bulk, model]
        words += [f"{size}={sizes[size]:.6g}" for size in SIZES]
        words += [f"w={width:.6g}", f"l={length:.6g}"]
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        merged.append(" ".join(words))
    return "\n".join(merged) + "\n", sum(len(group) for group in groups.values()), len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = map(Path, sys.argv[1:])
    if not source.is_file():
        sys.exit(f"merge_fingers: no netlist at {source}")
    try:
        text, fingers, devices = merge(source.read_text())
    except MergeError as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"{target}: {fingers} fingers as {devices} devices")


if __name__ == "__main__":
    main()
