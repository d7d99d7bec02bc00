"""Static sweep of all 1024 codes on the analog top, into the LED stand-in.

Each code is one held step of a transient (spicedeck.HOLD). It ends at the DC point's current within
a few pA and costs about a third of the DC sweep's Newton iterations at ss_cold
(doc/failures.rst, "Code sweep stalled on the parked buses").
"""

import spicedeck
from calibration import model

CODES = 1024
# Most of a code's time points regrow the time step after its ramp, one doubling at a time, so a
# shorter hold saves a few of them. Steps that move only L bits 0 to 4 (and the C-DAC word) hold this
# long; the worst code then moved by 1.3 pA over its last time step at tt and ss_cold, where 20 us
# left 57 pA (doc/failures.rst, "Sweep order and holds").
SHORT_HOLD = 50e-6


def visiting_order():
    """Codes in the order the sweep visits them, each step moving one L bit or one unary cell.

    The L bits run in Gray order within each unary height, reversed at every other height.
    """
    gray = [index ^ (index >> 1) for index in range(64)]
    order = []
    for height in range(CODES >> 6):
        order += [height << 6 | code for code in (gray[::-1] if height % 2 else gray)]
    return order


def hold_lengths(order):
    """HOLD for the first step and for each step that moves a unary cell or L bit 5, else SHORT_HOLD."""
    lengths = [spicedeck.HOLD]
    for before, code in zip(order, order[1:]):
        lengths.append(spicedeck.HOLD if (before ^ code) >> 5 else SHORT_HOLD)
    return lengths


def plan():
    """The visiting order and each step's hold, shared by the deck and its reader."""
    order = visiting_order()
    return order, hold_lengths(order)


def code_steps(corrections, replaced=0):
    """The raised select lines at each code, with the C-DAC word from the table.

    Code height h turns on the first h serving cells, so a replaced cell stays on the dump.
    """
    serving = model.serving_cells(replaced)
    steps = []
    for code, word in enumerate(corrections):
        levels = spicedeck.normal_levels(code, word)
        raised = {line for line, level in levels.items() if level and not (line[0] == "u" and line.endswith("_o"))}
        raised |= {f"u{cell}_o" for cell in serving[:code >> 6]}
        steps.append(raised)
    return steps


def output_currents(corner, name, corrections, replaced=0):
    """Current that out sinks from the LED stand-in at each code, and the voltage at out."""
    if len(corrections) != CODES or not all(0 <= word <= 127 for word in corrections):
        raise SystemExit("the correction table needs 1024 words of 0 to 127")
    steps = code_steps(corrections, replaced)
    order, holds = plan()
    body = ("vdd vdd 0 {vdd}\nvled vled 0 {vdd}\niref vdd iref_source 1u\nriref vdd iref_source 100meg\n"
            "vref_meter iref_source iref 0\nvpd pd 0 {vdd}\nvswap swap 0 0\nveq eq 0 0\nvclk cmp_clk 0 0\n"
            + spicedeck.held_sources([steps[code] for code in order], corner.vdd, holds) + "\n"
            + spicedeck.top_instance(nodes={"out": "out"}) + "\n"
            "vout_meter led_side out 0\nxled vled led_side led_mirror\n"
            + spicedeck.HELD_OPTIONS + "\n"
            ".control\nset num_threads=1\nset wr_singlescale\n" + spicedeck.held_analysis(CODES, holds) + "\n"
            f"wrdata {name}.txt i(vout_meter) v(out)\n.endc\n")
    spicedeck.run(corner, name, spicedeck.deck(corner, f"static sweep {name}", body))
    return swept_points(corner.folder / f"{name}.txt")


def swept_points(path):
    """Current into out and its voltage at each code, in code order, from a sweep's wrdata file."""
    order, holds = plan()
    visited = spicedeck.held_points(path, CODES, holds=holds)
    currents, voltages = [0.0] * CODES, [0.0] * CODES
    for step, code in enumerate(order):
        currents[code], voltages[code] = visited[0][step], visited[1][step]
    return currents, voltages
