"""Leakage of the idle cells' off bus switches during L bit 2's search, against an ideal open.

A copy of the extracted array moves the bus terminal of every idle cell's bus switch onto a node of
its own, held at its bus's voltage by a 0 V meter behind a unity buffer. The devices keep their
order, so the mismatch draws stay those of the bench's other decks. The meter's current is what
those switches take from the bus; an ideal open would take nothing. Most of it is the simulator's
gmin of 1 pS across each switch's bus junction, which the other decks carry as well.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import cells  # noqa: E402
import spicedeck  # noqa: E402

SEARCHED = "l2"
BUSES = ("busa", "busb")
SWITCH = re.compile(r"^(X\S+) (\S+) x(\w+?)_gate_([abx]) (\S+) (.*)$")


def split_switches(netlist, active):
    """The array's netlist with each idle bus switch's bus terminal renamed to BUS_idle, and the count per bus.

    active holds (cell, gate letter) of the switches that stay on the bus."""
    counts = dict.fromkeys(BUSES, 0)
    lines = []
    for line in netlist.split("\n"):
        found = SWITCH.match(line)
        if found:
            name, first, cell, letter, third, rest = found.groups()
            bus = first if first in BUSES else third if third in BUSES else None
            if bus is not None and (cell, letter) not in active:
                first, third = (f"{bus}_idle", third) if first == bus else (first, f"{bus}_idle")
                line = f"{name} {first} x{cell}_gate_{letter} {third} {rest}"
                counts[bus] += 1
        lines.append(line)
    return "\n".join(lines), counts


def active_switches(cell):
    """(cell, gate letter) of the bus switches that are on during a cell's search.

    The cells of one bus alone (L bits 0 and 1, the dummy) name their bus gate x."""
    active = set()
    for line in cells.search_levels(cell):
        name, side = line.rsplit("_", 1)
        active.add((name, "x" if name in ("l0", "l1", "dm") else side))
    return active


def main():
    corner = spicedeck.Corner()
    netlist = Path(corner.netlist).read_text()
    if ".subckt scitrim_array" not in netlist:
        raise SystemExit("no scitrim_array in the cells' netlist")
    split, counts = split_switches(netlist, active_switches(SEARCHED))
    # 15 unary cells, L bits 3 to 5 and the C-DAC on busa; L bits 2 to 5 and the C-DAC on busb
    if counts != {"busa": 25, "busb": 11}:
        raise SystemExit(f"the extracted array's idle bus switches came out as {counts}; is it the extraction?")
    copy = corner.folder / "cells_split.spice"
    copy.write_text(split)

    holds = "".join(f"e_{bus}_idle {bus}_hold 0 x1.{bus} 0 1\nv_{bus}_idle {bus}_hold x1.xarray.{bus}_idle 0\n"
                    for bus in BUSES)
    control = ""
    for swap in (0, 1):
        if swap:
            control += f"alter vswap dc = {corner.vdd:g}\n"
        control += "op\n"
        for bus in BUSES:
            control += (f"let {bus}_swap{swap} = i(v_{bus}_idle) * 1e12\necho \"{bus}_idle_swap{swap}_pa = $&{bus}_swap{swap}\"\n"
                        f"let {bus}_v{swap} = v(x1.{bus})\necho \"{bus}_swap{swap}_v = $&{bus}_v{swap}\"\n")
    body = (cells.SUPPLY + cells.controls(pd=0, eq=1) + spicedeck.line_sources(cells.search_levels(SEARCHED), corner.vdd)
            + "\n" + cells.circuit() + holds + ".control\nset num_threads=1\n" + control + ".endc\n")
    text = spicedeck.deck(corner, "idle bus switches during L bit 2's search", body).replace(corner.netlist, str(copy))
    log = spicedeck.run(corner, "bus_leakage", text)

    for swap in (0, 1):
        leak = {bus: spicedeck.echoed(log, f"{bus}_idle_swap{swap}_pa") for bus in BUSES}
        for bus in BUSES:
            spicedeck.print_number(f"{bus}_idle_swap{swap}_pa", leak[bus])
            spicedeck.print_number(f"{bus}_swap{swap}_v", spicedeck.echoed(log, f"{bus}_swap{swap}_v"))
        # current taken from busa beyond busb's, which makes the cell on busa look larger
        spicedeck.print_number(f"excess_busa_swap{swap}_pa", leak["busa"] - leak["busb"])


if __name__ == "__main__":
    sys.exit(main())
