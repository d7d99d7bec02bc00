"""Static sweep of all 1024 codes on the analog top, into the LED stand-in.

Each code is one held step of a transient. It ends at the DC point's current within a few pA and
costs about a third of the DC sweep's Newton iterations at ss_cold (doc/failures.rst, "Code sweep
stalled on the parked buses", and "Static sweep cost" for the holds).
"""

import spicedeck

CODES = 1024

# A code that moves a unary cell or L bit 5 (32 LSB) kicks vbn and vcn, and the bias loop rings for
# about 10 us at ss_cold, so it is held for spicedeck.HOLD. Any other code moves at most 16 LSB of
# cells and settles within SHORT_HOLD; its time steps then regrow for three fewer doublings.
SHORT_HOLD = 20e-6
SLOW_LINES = frozenset([f"{cell}_o" for cell in spicedeck.UNARY] + ["l5_o"])


def code_steps(corrections):
    """The raised select lines at each code, with the C-DAC word from the table."""
    steps = []
    for code, word in enumerate(corrections):
        levels = spicedeck.normal_levels(code, word)
        steps.append({line for line, level in levels.items() if level})
    return steps


def code_holds(steps):
    """The hold of each code: HOLD for the first code and wherever a slow line changes, else SHORT_HOLD."""
    holds = [spicedeck.HOLD]
    for before, after in zip(steps, steps[1:]):
        holds.append(spicedeck.HOLD if (before ^ after) & SLOW_LINES else SHORT_HOLD)
    return holds


def output_currents(corner, name, corrections):
    """Current that out sinks from the LED stand-in at each code, and the voltage at out."""
    if len(corrections) != CODES or not all(0 <= word <= 127 for word in corrections):
        raise SystemExit("the correction table needs 1024 words of 0 to 127")
    steps = code_steps(corrections)
    holds = code_holds(steps)
    body = ("vdd vdd 0 {vdd}\nvled vled 0 {vdd}\niref vdd iref_source 1u\nriref vdd iref_source 100meg\n"
            "vref_meter iref_source iref 0\nvpd pd 0 {vdd}\nvswap swap 0 0\nveq eq 0 0\nvclk cmp_clk 0 0\n"
            + spicedeck.held_sources(steps, corner.vdd, holds) + "\n"
            + spicedeck.top_instance(nodes={"out": "out"}) + "\n"
            "vout_meter led_side out 0\nxled vled led_side led_mirror\n"
            + spicedeck.HELD_OPTIONS + "\n"
            ".control\nset num_threads=1\nset wr_singlescale\n" + spicedeck.held_analysis(CODES, holds) + "\n"
            f"wrdata {name}.txt i(vout_meter) v(out)\n.endc\n")
    spicedeck.run(corner, name, spicedeck.deck(corner, f"static sweep {name}", body))
    currents, voltages = spicedeck.held_points(corner.folder / f"{name}.txt", CODES, holds=holds)
    return currents, voltages
