"""Static sweep of all 1024 codes on the analog top, into the LED stand-in."""

import spicedeck
from spicedeck import LINES


def _bit(node, k):
    return f"(floor(v({node}) / {2 ** k} + 0.01) - 2 * floor(v({node}) / {2 ** (k + 1)} + 0.01))"


def code_sources(corrections, vdd):
    """Select lines as functions of the swept node code, with the C-DAC word from a table."""
    table = []
    for code, word in enumerate(corrections):
        table += [f"{code - 0.4:g}", f"{word}", f"{code + 0.4:g}", f"{word}"]
    cards = ["bcorrection correction 0 v = pwl(v(code), " + ", ".join(table) + ")",
             "rcorrection correction 0 1meg"]
    for line in LINES:
        cell, kind = line.split("_")
        if kind != "o":
            expression = "0"
        elif cell.startswith("u"):
            expression = f"(v(code) > {64 * int(cell[1:]) - 0.5})"
        elif cell.startswith("l"):
            expression = _bit("code", int(cell[1:]))
        else:
            expression = _bit("correction", int(cell[1:]))
        cards.append(f"b_{line} {line}_drive 0 v = {vdd} * {expression}")
        cards.append(f"r_{line} {line}_drive {line} {spicedeck.LINE_RESISTANCE}")
    return "\n".join(cards)


def output_currents(corner, name, corrections):
    """Current that out sinks from the LED stand-in at each code, and the voltage at out."""
    if len(corrections) != 1024 or not all(0 <= word <= 127 for word in corrections):
        raise SystemExit("the correction table needs 1024 words of 0 to 127")
    body = ("vdd vdd 0 {vdd}\nvled vled 0 {vdd}\niref vdd iref_source 1u\nriref vdd iref_source 100meg\n"
            "vref_meter iref_source iref 0\nvpd pd 0 {vdd}\nvswap swap 0 0\nveq eq 0 0\nvclk cmp_clk 0 0\n"
            "vcode code 0 0\n" + code_sources(corrections, corner.vdd) + "\n"
            + spicedeck.top_instance(nodes={"out": "out"}) + "\n"
            "vout_meter led_side out 0\nxled vled led_side led_mirror\n"
            + spicedeck.SWEEP_OPTIONS + "\n"
            ".control\nset num_threads=1\nset wr_singlescale\ndc vcode 0 1023 1\n"
            f"wrdata {name}.txt i(vout_meter) v(out)\n.endc\n")
    spicedeck.run(corner, name, spicedeck.deck(corner, f"static sweep {name}", body))
    _, currents, voltages = spicedeck.read_columns(corner.folder / f"{name}.txt", 2)
    if len(currents) != 1024:
        raise SystemExit(f"{name}: the sweep gave {len(currents)} codes, not 1024")
    return currents, voltages
