"""Operating-point measurements that the model reads: cell currents, the mirror's gain, the LED curve."""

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
        controls = "vpd pd 0 0\nvswap swap 0 0\nveq eq 0 {vdd}\nvclk cmp_clk 0 0\n"
        body = (SUPPLY + controls + spicedeck.line_sources(search_levels(cell), corner.vdd) + "\n"
                + spicedeck.top_instance(nodes={"out": "out"}) + "\nxled vled out led_mirror\n"
                + ".control\nset num_threads=1\nop\nprint v(x1.ref)\n.endc\n")
        log = spicedeck.run(corner, f"ref_{cell}", spicedeck.deck(corner, f"ref during the search of {cell}", body))
        found[cell] = spicedeck.values(log, "v(x1.ref)")[0]
    return found


def cell_currents(corner, bus_voltage, out_voltages):
    """Each cell's current into out at each given voltage and into its bus at bus_voltage, less leakage."""
    steps = [None] + [(cell, "out") for cell in ON_OUT] + [(cell, "bus") for cell in CELLS]
    sources = []
    for line in LINES:
        indices = [index for index, step in enumerate(steps) if step and
                   (step[1] == "out" and line == f"{step[0]}_o" or step[1] == "bus" and line == BUS_LINE[step[0]])]
        test = " + ".join(f"(abs(v(index) - {index}) < 0.5)" for index in indices) or "0"
        sources.append(f"b_{line} {line}_drive 0 v = {corner.vdd} * ({test})")
        sources.append(f"r_{line} {line}_drive {line} {spicedeck.LINE_RESISTANCE}")
    runs = []
    for number, voltage in enumerate(out_voltages):
        runs.append(f"alter vout dc = {voltage}\ndc vindex 0 {len(steps) - 1} 1\n"
                    f"wrdata cells_{number}.txt i(vout) i(vbusa) i(vbusb)\n")
    body = (SUPPLY + "vpd pd 0 {vdd}\nvindex index 0 0\n"
            f"vout out 0 {out_voltages[0]}\nvbusa busa 0 {bus_voltage}\nvbusb busb 0 {bus_voltage}\n"
            + "\n".join(sources) + "\n"
            + "xbias vdd 0 iref pd vbn vbq vcn vcp vbc scitrim_bias\n"
            + "xarray vdd 0 vbn vbq vcn out busa busb " + " ".join(LINES) + " scitrim_array\n"
            + ".control\nset num_threads=1\nset wr_singlescale\n" + "".join(runs) + ".endc\n")
    spicedeck.run(corner, "cells", spicedeck.deck(corner, "cell currents", body, top=False))
    out = {cell: [] for cell in ON_OUT}
    bus = {}
    for number in range(len(out_voltages)):
        _, into_out, into_busa, into_busb = spicedeck.read_columns(corner.folder / f"cells_{number}.txt", 3)
        if len(into_out) != len(steps):
            raise SystemExit(f"cells_{number}.txt has {len(into_out)} points where {len(steps)} were expected")
        # A source's current flows from its positive node through it, so a sink reads negative.
        for index, step in enumerate(steps):
            if step is None:
                continue
            cell, where = step
            if where == "out":
                out[cell].append(into_out[0] - into_out[index])
            elif number == 0:
                column = into_busb if BUS_LINE[cell].endswith("_b") else into_busa
                bus[cell] = column[0] - column[index]
    leakage = {"out": -into_out[0], "busa": -into_busa[0], "busb": -into_busb[0]}
    return out, bus, leakage


def mirror_gain(corner, diode_currents):
    """Current out of the mirror into hz held at ref, over the diode's current, in both swap states."""
    gains = {}
    for swap in (0, 1):
        diode_bus, hz_bus = ("busa", "busb") if swap == 0 else ("busb", "busa")
        rows = []
        for number, current in enumerate(diode_currents):
            body = (SUPPLY + f"vpd pd 0 0\nvswap swap 0 {'{vdd}' if swap else 0}\nveq eq 0 0\n"
                    f"isink {diode_bus} 0 {current}\n"
                    f"ehold hold 0 ref 0 1\nvhz hold {hz_bus} 0\n"
                    "xbias vdd 0 iref pd vbn vbq vcn vcp vbc scitrim_bias\n"
                    "xsense vdd 0 busa busb swap eq pd vbn vcn vcp ref hz scitrim_sense\n"
                    ".control\nset num_threads=1\nop\nprint i(vhz)\n.endc\n")
            log = spicedeck.run(corner, f"mirror_{swap}_{number}", spicedeck.deck(corner, "mirror gain", body, top=False))
            into_hz = -spicedeck.values(log, "i(vhz)")[0]
            rows.append(into_hz / current)
        gains[swap] = rows
    return gains


def led_curve(corner, currents):
    """Voltage at out for each current drawn from the LED stand-in."""
    points = " ".join(f"{current:.6e}" for current in currents)
    body = ("vled vled 0 {vdd}\niload out 0 0\nxled vled out led_mirror\n"
            ".control\nset num_threads=1\n"
            f"foreach current {points}\nalter iload dc = $current\nop\nprint v(out)\nend\n.endc\n")
    log = spicedeck.run(corner, "led", spicedeck.deck(corner, "LED stand-in curve", body, top=False))
    voltages = spicedeck.values(log, "v(out)")
    if len(voltages) != len(currents):
        raise SystemExit("the LED curve lost points")
    return np.array(currents), np.array(voltages)
