"""Merge the extracted array's parallel unit devices into one line each, for simulation.

Usage: python3 layout/merge_units.py EXTRACTED MERGED

Magic writes one line per drawn device. Devices of one model and size on the same four nets are
exactly in parallel, so we write them as one line with mult=N m=N, which the kit's mismatch scales
by 1/sqrt(N) as it would N separate draws. Dummies with every terminal on one net carry nothing and
are dropped, as LVS drops them. Every capacitor is kept.
"""

import re
import sys
from pathlib import Path

SIZES = ("ad", "pd", "as", "ps")


def parse_device(line):
    """Name, four nets, model and parameters of one extracted MOS line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X"):
        raise ValueError(f"not a device line: {line!r}")
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"unparsed parameter {word!r} in {line!r}")
        parameters[key.lower()] = value
    for key in ("w", "l", *SIZES):
        if key not in parameters:
            raise ValueError(f"device without {key}: {line!r}")
    if "m" in parameters or "mult" in parameters:
        raise ValueError(f"device already multiplied: {line!r}")
    return words[0], tuple(words[1:5]), words[5], parameters


def number(text):
    """A SPICE number with Magic's suffixes (k, u, n, p, f, m)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    found = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not found:
        raise ValueError(f"not a number: {text!r}")
    value, suffix = found.groups()
    return float(value) * scale.get(suffix.lower(), 1.0) if suffix else float(value)


def merge(lines):
    """The netlist with each group of parallel devices on one line, in first-seen order."""
    groups = {}
    order = []
    out = []
    header_done = False
    dropped = 0
    for line in lines:
        if not line.strip():
            continue
        if line.startswith("+"):
            raise ValueError("continuation lines are not expected in Magic's flat netlist")
        if line[0] in "Xx":
            name, nets, model, parameters = parse_device(line)
            if len(set(nets)) == 1:
                dropped += 1
                continue
            key = (nets, model, parameters["w"], parameters["l"])
            if key not in groups:
                groups[key] = []
                order.append(key)
                out.append(key)
            groups[key].append((name, parameters))
        else:
            if line.lower().startswith(".subckt"):
                header_done = True
            out.append(line)
    if not header_done or not groups:
        raise ValueError("no subcircuit with devices in the netlist")

    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        nets, model, width, length = item
        members = groups[item]
        count = len(members)
        means = {key: sum(number(parameters[key]) for _, parameters in members) / count for key in SIZES}
        sizes = " ".join(f"{key}={means[key]:.6g}" for key in SIZES)
        multiplier = f" mult={count} m={count}" if count > 1 else ""
        merged.append(f"{members[0][0]} {' '.join(nets)} {model} {sizes} w={width} l={length}{multiplier}")
    return merged, dropped


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.split("\n\n")[1])
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().split("\n")
    merged, dropped = merge(lines)
    devices = sum(1 for line in lines if line[:1] in ("X", "x"))
    kept = sum(1 for line in merged if line[:1] in ("X", "x"))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* merged from {source.name} by layout/merge_units.py\n" + "\n".join(merged) + "\n")
    print(f"{source}: {devices} devices, {dropped} shorted dummies dropped, {kept} lines written to {target}")


if __name__ == "__main__":
    main()
