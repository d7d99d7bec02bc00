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
    """The diode node ref while each given cell's search runs, with the C-DAC off and eq closed."""
    found = {}
    for cell in cells:
        body = (SUPPLY + controls(pd=0, eq=1) + spicedeck.line_sources(search_levels(cell), corner.vdd) + "\n"
                + circuit() + ".control\nset num_threads=1\nop\nprint v(x1.ref)\n.endc\n")
        log = spicedeck.run(corner, f"ref_{cell}", spicedeck.deck(corner, f"ref during the search of {cell}", body))
        found[cell] = spicedeck.values(log, "v(x1.ref)")[0]
    return found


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
    current too, which the all-dump step at index 0 removes.
    """
    plan = [None] + [(cell, "out") for cell in ON_OUT] + [(cell, "bus") for cell in CELLS]
    steps = [set() if step is None else {f"{step[0]}_o" if step[1] == "out" else BUS_LINE[step[0]]} for step in plan]
    # Each output voltage gets a deck of its own: a second sweep in the same deck, even after a
    # reset, sometimes fell into a gmin stepping that took minutes. Each step is held in a
    # transient, as in the code sweep.
    for number, voltage in enumerate(out_voltages):
        body = (SUPPLY + controls(pd=1)
                + f"vout out 0 {voltage}\nvbusa x1.busa 0 {bus_voltage}\nvbusb x1.busb 0 {bus_voltage}\n"
                + spicedeck.held_sources(steps, corner.vdd) + "\n" + circuit("spare") + "rspare spare 0 100k\n"
                + spicedeck.HELD_OPTIONS + "\n.control\nset num_threads=1\nset wr_singlescale\n"
                + spicedeck.held_analysis(len(plan)) + f"\nwrdata cells_{number}.txt i(vout) i(vbusa) i(vbusb) i(vref_meter)\n.endc\n")
        spicedeck.run(corner, f"cells_{number}", spicedeck.deck(corner, "cell currents", body, temp=temp))
    out = {cell: [] for cell in ON_OUT}
    bus = {}
    for number in range(len(out_voltages)):
        into_out, into_busa, into_busb, into_iref = spicedeck.held_points(corner.folder / f"cells_{number}.txt",
                                                                          len(plan), settled=(0, 1, 2))
        # A source's current flows from its positive node through it, so a sink reads negative.
        for index, step in enumerate(plan):
            if step is None:
                continue
            cell, where = step
            if where == "out":
                out[cell].append(into_out[0] - into_out[index])
            elif number == 0:
                column = into_busb if BUS_LINE[cell].endswith("_b") else into_busa
                bus[cell] = column[0] - column[index]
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
    """Voltage at the LED stand-in's input for each current it sources."""
    points = " ".join(f"{current:.6e}" for current in currents)
    body = (SUPPLY + controls(pd=1) + spicedeck.line_sources({}, corner.vdd) + "\n"
            + circuit("led_in") + "iload led_in 0 0\nvout out 0 1\n"
            ".control\nset num_threads=1\n"
            f"foreach current {points}\nalter iload dc = $current\nop\nprint v(led_in)\nend\n.endc\n")
    log = spicedeck.run(corner, "led", spicedeck.deck(corner, "LED stand-in curve", body))
    voltages = spicedeck.values(log, "v(led_in)")
    if len(voltages) != len(currents):
        raise SystemExit("the LED curve lost points")
    return np.array(currents), np.array(voltages)
