"""Operating-point measurements that the model reads: cell currents, the mirror's gain, the LED curve.

ngspice draws each device's mismatch in the order the deck lists them, so every deck here holds
the whole analog top first and the LED stand-in second, exactly as the sweep and the transient
decks do. Inner nets are then forced or measured by their flattened names (x1.busa).
"""

import numpy as np

import spicedeck
from spicedeck import LINES, UNARY, LBITS, CBITS

CELLS = UNARY + LBITS + ["dm"] + CBITS
ON_OUT = [cell for cell in CELLS if cell != "dm"]
BUS_LINE = {cell: f"{cell}_b" if cell in ("l0", "l1", "dm") else f"{cell}_a" for cell in CELLS}

SUPPLY = """vdd vdd 0 {vdd}
vled vled 0 {vdd}
iref vdd iref_source 1u
riref vdd iref_source 100meg
vref_meter iref_source iref 0
"""


def circuit(led_node="out"):
    """The analog top, then the LED stand-in on led_node, in the order every deck keeps."""
    return spicedeck.top_instance(nodes={"out": "out"}) + f"\nxled vled {led_node} led_mirror\n"


def controls(pd, swap=0, eq=0):
    return (f"vpd pd 0 {'{vdd}' if pd else 0}\nvswap swap 0 {'{vdd}' if swap else 0}\n"
            f"veq eq 0 {'{vdd}' if eq else 0}\nvclk cmp_clk 0 0\n")


def search_levels(cell):
    """Select lines that put a cell on busa and its reference on busb."""
    levels = {f"{cell}_a": 1, "dm_b": 1}
    below = range(6) if cell.startswith("u") else range(int(cell[1:]))
    for k in below:
        levels[f"l{k}_b"] = 1
    return levels


def bus_levels(corner, cells=("u15", "l2")):
    """The diode node ref while each given cell's search runs, with the C-DAC off and eq closed.

    One deck takes every cell's operating point in turn, its select lines changed by alter."""
    control = ""
    levels = {}
    for cell in cells:
        wanted = search_levels(cell)
        for line in LINES:
            if cell != cells[0] and wanted.get(line, 0) != levels.get(line, 0):
                control += f"alter v_{line} dc = {corner.vdd if wanted.get(line, 0) else 0:g}\n"
        levels = wanted
        control += f"op\nlet ref_{cell} = v(x1.ref)\necho \"ref_{cell} = $&ref_{cell}\"\n"
    body = (SUPPLY + controls(pd=0, eq=1) + spicedeck.line_sources(search_levels(cells[0]), corner.vdd) + "\n"
            + circuit() + ".control\nset num_threads=1\n" + control + ".endc\n")
    log = spicedeck.run(corner, "ref", spicedeck.deck(corner, "ref during the searches", body))
    return {cell: spicedeck.echoed(log, f"ref_{cell}") for cell in cells}


def indexed_sources(steps, vdd):
    """Select lines as functions of a swept node index: step i raises the lines that steps[i] names."""
    cards = []
    for line in LINES:
        indices = [index for index, raised in enumerate(steps) if line in raised]
        test = " + ".join(f"(abs(v(index) - {index}) < 0.5)" for index in indices) or "0"
        cards.append(f"b_{line} {line}_drive 0 v = {vdd} * ({test})")
        cards.append(f"r_{line} {line}_drive {line} {spicedeck.LINE_RESISTANCE}")
    return "\n".join(cards)


def cell_currents(corner, bus_voltage, out_voltages, temp=None):
    """Each cell's current into out at each given voltage and into its bus at bus_voltage, less leakage,
    and the current that the bench's source drives into iref.

    The sense path stays powered down, so its park holds the buses; the forcing sources take the park's
    current too, which the all-dump step at the start of each voltage removes. The bus currents are
    taken at the first voltage alone.
    """
    blocks = []
    for number in range(len(out_voltages)):
        block = [None] + [(cell, "out") for cell in ON_OUT]
        if number == 0:
            block += [(cell, "bus") for cell in CELLS]
        blocks.append(block)
    plan = [step for block in blocks for step in block]
    steps = [set() if step is None else {f"{step[0]}_o" if step[1] == "out" else BUS_LINE[step[0]]} for step in plan]
    out_levels = [voltage for voltage, block in zip(out_voltages, blocks) for _ in block]
    # One held transient walks both output voltages. A second sweep in the same deck, even after a
    # reset, sometimes fell into a gmin stepping that took minutes, and a deck for each voltage
    # costs another 25 s of netlist expansion.
    body = (SUPPLY + controls(pd=1)
            + f"vout out 0 {spicedeck.held_value(out_levels)}\nvbusa x1.busa 0 {bus_voltage}\nvbusb x1.busb 0 {bus_voltage}\n"
            + spicedeck.held_sources(steps, corner.vdd) + "\n" + circuit("spare") + "rspare spare 0 100k\n"
            + spicedeck.HELD_OPTIONS + "\n.control\nset num_threads=1\nset wr_singlescale\n"
            + spicedeck.held_analysis(len(plan)) + "\nwrdata cells.txt i(vout) i(vbusa) i(vbusb) i(vref_meter)\n.endc\n")
    spicedeck.run(corner, "cells", spicedeck.deck(corner, "cell currents", body, temp=temp))
    into_out, into_busa, into_busb, into_iref = spicedeck.held_points(corner.folder / "cells.txt", len(plan),
                                                                      settled=(0, 1, 2))
    out = {cell: [] for cell in ON_OUT}
    bus = {}
    start = 0
    for block in blocks:
        # A source's current flows from its positive node through it, so a sink reads negative.
        for offset, step in enumerate(block[1:], start=1):
            cell, where = step
            index = start + offset
            if where == "out":
                out[cell].append(into_out[start] - into_out[index])
            else:
                column = into_busb if BUS_LINE[cell].endswith("_b") else into_busa
                bus[cell] = column[start] - column[index]
        start += len(block)
    leakage = {"out": -into_out[0]}
    return out, bus, leakage, into_iref[0]


def mirror_transfer(corner, bus):
    """Current that the mirror drives into hz, held at ref, against the diode-side bus current.

    For each swap state two loads go on the diode side, so a line through the two points gives the
    gain and the standing offset that the comparator sees (gain * diode - hz + offset).
    """
    loads = {0: [{"l2_a"}, {"u15_a", "c6_a"}], 1: [{"l2_b"}, {"l5_b", "c6_b", "c5_b"}]}
    currents = {0: [bus["l2"], bus["u15"] + bus["c6"]], 1: [bus["l2"], bus["l5"] + bus["c6"] + bus["c5"]]}
    result = {}
    for swap in (0, 1):
        hz_bus = "busb" if swap == 0 else "busa"
        body = (SUPPLY + controls(pd=0, swap=swap) + "vindex index 0 0\n"
                f"ehold hold 0 x1.ref 0 1\nvhz hold x1.{hz_bus} 0\n"
                + indexed_sources(loads[swap], corner.vdd) + "\n" + circuit() + spicedeck.SWEEP_OPTIONS + "\n"
                + f".control\nset num_threads=1\nset wr_singlescale\ndc vindex 0 1 1\nwrdata mirror_{swap}.txt i(vhz)\n.endc\n")
        spicedeck.run(corner, f"mirror_{swap}", spicedeck.deck(corner, f"mirror transfer, swap {swap}", body))
        _, through = spicedeck.read_columns(corner.folder / f"mirror_{swap}.txt", 1)
        # The mirror pushes current into the held bus, which leaves through vhz from its negative node.
        into_hz = [-value for value in through]
        diode = currents[swap]
        gain = (into_hz[1] - into_hz[0]) / (diode[1] - diode[0])
        result[swap] = {"gain": gain, "offset": into_hz[0] - gain * diode[0]}
    return result


def led_curve(corner, currents):
    """Voltage at the LED stand-in's input for each current it sources, evenly spaced currents.

    A DC sweep starts each point from the last, which costs far less than an operating point each."""
    currents = np.asarray(currents, dtype=float)
    steps = np.diff(currents)
    if len(currents) < 2 or not np.all(steps > 0) or np.ptp(steps) > 1e-6 * steps[0]:
        raise SystemExit("the LED curve needs evenly spaced, rising currents")
    body = (SUPPLY + controls(pd=1) + spicedeck.line_sources({}, corner.vdd) + "\n"
            + circuit("led_in") + "iload led_in 0 0\nvout out 0 1\n" + spicedeck.SWEEP_OPTIONS + "\n"
            ".control\nset num_threads=1\nset wr_singlescale\n"
            f"dc iload {currents[0]:.9e} {currents[-1] + steps[0] / 2:.9e} {steps[0]:.9e}\nwrdata led.txt v(led_in)\n.endc\n")
    spicedeck.run(corner, "led", spicedeck.deck(corner, "LED stand-in curve", body))
    swept, voltages = spicedeck.read_columns(corner.folder / "led.txt", 1)
    if len(swept) != len(currents) or np.max(np.abs(np.array(swept) - currents)) > 1e-3 * steps[0]:
        raise SystemExit("the LED curve's sweep missed the asked currents")
    return currents, np.array(voltages)
