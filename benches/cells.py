"""Operating-point measurements that the model reads: cell currents, the mirror's gain, the LED curve.

ngspice draws each device's mismatch in the order the deck lists them, so every deck here holds
the whole analog top first and the LED stand-in second, exactly as the sweep and the transient
decks do. Inner nets are then forced or measured by their flattened names (x1.busa).

Reading and expanding the whole top costs about 30 s of CPU, more than most analyses here, so the
LED curve and the cell currents at both temperatures share one deck, whose circuit serves them all.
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


LED_CURRENTS = np.linspace(0.5e-6, 45e-6, 10)
# the LED stand-in's current while the cells are measured, so that its node is not left floating
LED_IDLE = "10u"


# A bus's holding path when on and when off. 1 Ohm drops under 5 uV at the mirror's currents, and
# 1e15 Ohm passes under 2 fA; the mirror's currents come out within 1e-14 A of a deck with the bus
# held by a source alone.
SHUT = "1"
OPEN = "1e15"

REF_CELLS = ("u15", "l2")
# diode-side loads of the mirror, two for each swap state, and the bus that hz then holds
MIRROR_LOADS = {0: [{"l2_a"}, {"u15_a", "c6_a"}], 1: [{"l2_b"}, {"l5_b", "c6_b", "c5_b"}]}
HZ_BUS = {0: "busb", 1: "busa"}

HOLDING = """rbusa x1.busa busa_hold {open}
ebusa busa_hold busa_meter x1.ref 0 1
vbusa busa_meter 0 0
rbusb x1.busb busb_hold {open}
ebusb busb_hold busb_meter x1.ref 0 1
vbusb busb_meter 0 0
"""


def reference_deck(corner):
    """The body of the deck of ref during the searches and of the mirror's transfer.

    Both want the sense path powered up and differ only in the select lines, the control lines and
    whether a bus is held at ref, so one circuit serves them: each bus has a path to a copy of ref
    that alter switches on or off.
    """
    levels = search_levels(REF_CELLS[0])
    control = ["set num_threads=1"]

    def select(raised):
        for line in LINES:
            wanted = 1 if line in raised else 0
            if wanted != levels.get(line, 0):
                control.append(f"alter v_{line} dc = {corner.vdd if wanted else 0:g}")
                levels[line] = wanted

    # ref while each reference cell's search runs, the C-DAC off and eq closed
    for cell in REF_CELLS:
        select({line for line, level in search_levels(cell).items() if level})
        control += ["op", f"let ref_{cell} = v(x1.ref)", f"echo \"ref_{cell} = $&ref_{cell}\""]
    # the current that the mirror drives into hz, held at ref, for two diode-side loads in each swap state
    control.append("alter veq dc = 0")
    for swap in (0, 1):
        held = HZ_BUS[swap]
        control += [f"alter vswap dc = {corner.vdd if swap else 0:g}", f"alter r{held} = {SHUT}",
                    f"alter r{HZ_BUS[1 - swap]} = {OPEN}"]
        for load, raised in enumerate(MIRROR_LOADS[swap]):
            select(raised)
            # The mirror pushes current into the held bus, which leaves through the meter's positive node.
            control += ["op", f"let hz_{swap}_{load} = i(v{held})", f"print hz_{swap}_{load}"]
    return (SUPPLY + controls(pd=0, eq=1) + spicedeck.line_sources(search_levels(REF_CELLS[0]), corner.vdd) + "\n"
            + circuit() + HOLDING.format(open=OPEN) + spicedeck.SWEEP_OPTIONS + "\n"
            + ".control\n" + "\n".join(control) + "\n.endc\n")


def reference_points(corner):
    """ref during each reference cell's search, and the current that the mirror drives into hz at
    each diode-side load of each swap state, from one deck."""
    log = spicedeck.run(corner, "reference", spicedeck.deck(corner, "ref and the mirror's transfer", reference_deck(corner)))
    levels = {cell: spicedeck.echoed(log, f"ref_{cell}") for cell in REF_CELLS}
    into_hz = {swap: [spicedeck.echoed(log, f"hz_{swap}_{load}") for load in range(2)] for swap in (0, 1)}
    return levels, into_hz


def chosen_cells(chosen=None):
    """The cells that a deck measures, every cell by default, in the array's order."""
    if chosen is None:
        return CELLS
    unknown = [cell for cell in chosen if cell not in CELLS]
    if unknown or not chosen or len(set(chosen)) != len(chosen):
        raise ValueError(f"a deck cannot measure the cells {chosen!r}")
    return [cell for cell in CELLS if cell in chosen]


def cell_plan(chosen=None):
    """Held steps of the cell-current transient: each cell on out in turn at the low and then the high
    output voltage, then each cell on its bus at the low voltage. Every block starts with all cells on
    the dump. Returns the blocks, each as (voltage index, steps), and each step's raised lines.

    The bus block comes last, so that a run at another temperature, which needs only the output
    side, can stop after the second block. chosen limits the plan to some of the cells.
    """
    measured = chosen_cells(chosen)
    on_out = [cell for cell in measured if cell != "dm"]
    blocks = [(0, [None] + [(cell, "out") for cell in on_out]), (1, [None] + [(cell, "out") for cell in on_out]),
              (0, [None] + [(cell, "bus") for cell in measured])]
    steps = [set() if step is None else {f"{step[0]}_o" if step[1] == "out" else BUS_LINE[step[0]]}
             for _, block in blocks for step in block]
    return blocks, steps


def output_steps(chosen=None):
    """Held steps of the two output-side blocks, at the start of the plan."""
    blocks, _ = cell_plan(chosen)
    return len(blocks[0][1]) + len(blocks[1][1])


def cells_deck(corner, bus_voltage, drift_temp=None, chosen=None):
    """The body of the deck of the LED curve and the cell currents.

    The LED stand-in sits on a node of its own, so its curve is the same whatever holds out and the
    buses. The cell currents are then taken at its voltages at the highest and the lowest current.
    """
    blocks, steps = cell_plan(chosen)
    sources = []
    for line in LINES:
        # DC level 0 for the LED curve, the held steps for the transient
        held = spicedeck.held_value([corner.vdd if line in raised else 0.0 for raised in steps])
        sources.append(f"v_{line} {line}_drive 0 dc 0" + (f" {held}" if held.startswith("pwl") else ""))
        sources.append(f"r_{line} {line}_drive {line} {spicedeck.LINE_RESISTANCE}")
    currents = LED_CURRENTS
    step = currents[1] - currents[0]
    control = ["set num_threads=1", "set wr_singlescale",
               f"dc iload {currents[0]:.9e} {currents[-1] + step / 2:.9e} {step:.9e}", "wrdata led.txt v(led_in)",
               f"let led_low = v(led_in)[{len(currents) - 1}]", "let led_high = v(led_in)[0]",
               # a vector lives in its analysis's plot, so the voltages are kept in variables
               "set led_low = \"$&led_low\"", "set led_high = \"$&led_high\"", f"alter iload dc = {LED_IDLE}"]
    levels = ["$led_low", "$led_high"]
    corners = [f"0 {levels[blocks[0][0]]}"]
    start = 0
    for (before, block), (after, _) in zip(blocks, blocks[1:]):
        start += len(block)
        if after != before:
            corners.append(f"{start * spicedeck.HOLD:.10g} {levels[before]} "
                           f"{start * spicedeck.HOLD + spicedeck.RISE:.10g} {levels[after]}")
    written = "i(vout) i(vbusa) i(vbusb) i(vref_meter)"
    control += [f"alter @vout[pwl] = [ {' '.join(corners)} ]", spicedeck.held_analysis(len(steps)),
                f"wrdata cells.txt {written}"]
    if drift_temp is not None:
        # The same sample at another temperature: its mismatch was drawn when the deck was read. Only
        # the output side is needed there, so the transient stops before the bus block.
        control += [f"option temp = {drift_temp:g}", spicedeck.held_analysis(output_steps(chosen)),
                    f"wrdata cells_drift.txt {written}"]
    # The sense path stays powered down, so its park holds the buses; the forcing sources take the
    # park's current too, which the all-dump step of each block removes.
    return (SUPPLY + controls(pd=1) + "\n".join(sources) + "\n" + circuit("led_in")
            + f"iload led_in 0 dc 0\nvout out 0 dc 1 pwl(0 1)\nvbusa x1.busa 0 {bus_voltage}\nvbusb x1.busb 0 {bus_voltage}\n"
            + spicedeck.HELD_OPTIONS + "\n.control\n" + "\n".join(control) + "\n.endc\n")


def cell_points(corner, bus_voltage, drift_temp=None, chosen=None):
    """The LED stand-in's voltage at each of LED_CURRENTS, and the cell currents at its voltages at
    the highest and the lowest current (and again at drift_temp if given), from one deck."""
    spicedeck.run(corner, "cells", spicedeck.deck(corner, "LED curve and cell currents",
                                                    cells_deck(corner, bus_voltage, drift_temp, chosen)))
    swept, voltages = spicedeck.read_columns(corner.folder / "led.txt", 1)
    step = LED_CURRENTS[1] - LED_CURRENTS[0]
    if len(swept) != len(LED_CURRENTS) or np.max(np.abs(np.array(swept) - LED_CURRENTS)) > 1e-3 * step:
        raise SystemExit("the LED curve's sweep missed the asked currents")
    result = {"led": np.array(voltages), "cells": cell_currents(corner.folder / "cells.txt", chosen=chosen)}
    if drift_temp is not None:
        result["drifted"] = cell_currents(corner.folder / "cells_drift.txt", bus=False, chosen=chosen)
    return result


def cell_currents(path, bus=True, chosen=None):
    """Each cell's current into out at each voltage and into its bus, less its block's all-dump step,
    and the current that the bench's source drives into iref, from the cell-current transient.

    Without bus the transient stopped after the output-side blocks, and no bus current is returned.
    """
    blocks, steps = cell_plan(chosen)
    if not bus:
        blocks = blocks[:2]
    count = sum(len(block) for _, block in blocks)
    into_out, into_busa, into_busb, into_iref = spicedeck.held_points(path, count, settled=(0, 1, 2))
    out = {cell: [None, None] for cell in chosen_cells(chosen) if cell != "dm"}
    found = {}
    start = 0
    for voltage, block in blocks:
        # A source's current flows from its positive node through it, so a sink reads negative.
        for offset, step in enumerate(block[1:], start=1):
            cell, where = step
            index = start + offset
            if where == "out":
                out[cell][voltage] = into_out[start] - into_out[index]
            else:
                column = into_busb if BUS_LINE[cell].endswith("_b") else into_busa
                found[cell] = column[start] - column[index]
        start += len(block)
    result = {"out": out, "leakage": {"out": -into_out[0]}, "iref": into_iref[0]}
    if bus:
        result["bus"] = found
    return result


def mirror_transfer(into_hz, bus):
    """The mirror's gain and standing offset in each swap state, from the current it drives into hz
    (held at ref) at two diode-side loads: the comparator sees gain * diode - hz + offset."""
    currents = {0: [bus["l2"], bus["u15"] + bus["c6"]], 1: [bus["l2"], bus["l5"] + bus["c6"] + bus["c5"]]}
    result = {}
    for swap in (0, 1):
        hz, diode = into_hz[swap], currents[swap]
        if diode[1] == diode[0]:
            raise SystemExit(f"the mirror's two loads in swap state {swap} carry the same current")
        gain = (hz[1] - hz[0]) / (diode[1] - diode[0])
        result[swap] = {"gain": gain, "offset": hz[0] - gain * diode[0]}
    return result
