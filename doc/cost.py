"""CPU time of a CI run by part, by bench and by deck, from the run's own logs.

    python3 doc/cost.py build

Reads the CPU that make test wrote for each of its parts (build/*.cpu), the 'cost of deck' lines that
every command bench prints, and the CPU lines of the controller's flow logs. The rest of a part's CPU
(plain decks, Python, d_cosim builds, signoff's own checks) is shown as the main sign-off's rest.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

PARTS = {"tests": "tests (pytest)", "signoff_array": "signoff run signoff/scitrim_array.toml",
         "signoff_main": "signoff run signoff/scitrim.toml"}
DECK = re.compile(r"(?m)^cost of deck (\S+): ([0-9.]+) s CPU$")
FLOW_CPU = re.compile(r"CPU time: user ([0-9.]+) sys ([0-9.]+)")
CLOCK = re.compile(r"^(\d+)m([0-9.]+)s$")


def seconds(text):
    """Seconds from a shell's times entry such as 12m3.5s."""
    found = CLOCK.match(text)
    if not found:
        raise ValueError(f"not a times entry: {text!r}")
    return int(found.group(1)) * 60 + float(found.group(2))


def part_cpu(path):
    """User plus system CPU of a part's children, from the second line of the shell's times."""
    lines = Path(path).read_text().split("\n")
    if len(lines) < 2 or len(lines[1].split()) != 2:
        raise ValueError(f"{path}: no children's line from times")
    user, system = lines[1].split()
    return seconds(user) + seconds(system)


def deck_costs(log):
    """(deck, seconds) for every deck that a bench's log reports."""
    return [(name, float(value)) for name, value in DECK.findall(log)]


def flow_cpu(log):
    """CPU seconds of every step that a flow log reports."""
    return sum(float(user) + float(system) for user, system in FLOW_CPU.findall(log))


def run_kind(path):
    """The bench, and whether the run is a planted fault's, from a command log's place in the tree."""
    parts = Path(path).parts
    if "spec" not in parts:
        raise ValueError(f"{path}: not under a spec folder")
    bench = parts[parts.index("spec") + 1]
    return bench, any("fault" in part for part in parts[:parts.index("spec")])


def collect(build):
    build = Path(build)
    benches = defaultdict(float)
    decks = defaultdict(lambda: [0.0, 0])
    for log in sorted(build.glob("signoff/**/command.log")):
        bench, fault = run_kind(log)
        text = log.read_text(errors="replace")
        key = f"{bench} (faults)" if fault else bench
        for deck, cost in deck_costs(text):
            benches[key] += cost
            decks[(key, deck)][0] += cost
            decks[(key, deck)][1] += 1
    for log in sorted(build.glob("signoff/**/logs/**/*.log")):
        cost = flow_cpu(log.read_text(errors="replace"))
        if cost:
            key = "flow steps (faults)" if "fault" in str(log.relative_to(build)) else "flow steps"
            benches[key] += cost
    parts = {name: part_cpu(build / f"{name}.cpu") for name in PARTS}
    return parts, dict(benches), {key: tuple(value) for key, value in decks.items()}


def table(rows, header):
    widths = [max(len(str(row[i])) for row in rows + [header]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(h).ljust(w) for h, w in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(w) for cell, w in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def main(build):
    parts, benches, decks = collect(build)
    print(table([[PARTS[name], f"{cost / 60:.1f}"] for name, cost in parts.items()]
                + [["all parts", f"{sum(parts.values()) / 60:.1f}"]], ["part", "core-minutes"]))
    print()
    listed = sorted(benches.items(), key=lambda item: -item[1])
    rest = parts["signoff_main"] - sum(benches.values())
    print(table([[bench, f"{cost / 60:.1f}"] for bench, cost in listed]
                + [["rest of the main sign-off", f"{rest / 60:.1f}"]], ["bench, decks and flow steps", "core-minutes"]))
    print()
    print(table([[bench, deck, runs, f"{cost / 60:.2f}", f"{cost / runs:.0f}"]
                 for (bench, deck), (cost, runs) in sorted(decks.items(), key=lambda item: -item[1][0])],
                ["bench", "deck", "runs", "core-minutes", "s a run"]))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
