"""The controller's RTL in ngspice's d_cosim, built with Verilator through vlnggen."""

import re
import shutil
import subprocess
from pathlib import Path

import spicedeck

RTL = sorted((spicedeck.ROOT / "rtl").glob("*.sv"))
# The shim builds its bit masks from a 32-bit int, so no output port may be wider than 31 bits.
# Three parts of 25, 25 and 24 bits carry pd, swap, eq, cmp_clk and the 70 lines.
OUTPUT_PARTS = [("first_part", 25), ("second_part", 25), ("third_part", 24)]
OUTPUT_BITS = sum(width for _, width in OUTPUT_PARTS)


def build(corner, top, bench_sources):
    """A shared library of the bench's top, whose ports must be one input vector and the output parts."""
    folder = corner.folder / f"{top}_build"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    sources = [str(path) for path in RTL] + [str(spicedeck.ROOT / name) for name in bench_sources]
    done = subprocess.run(["ngspice", "vlnggen", "--", "-sv", "--top-module", top, "-Wno-fatal", *sources],
                          cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(done.stdout + done.stderr)
    library = folder / ".so"
    if done.returncode != 0 or not library.exists() or "%Error" in done.stdout + done.stderr:
        raise SystemExit(f"vlnggen failed on {top}; see {folder / 'build.log'}")
    order = [(name, int(msb) - int(lsb) + 1) for name, msb, lsb in
             re.findall(r"VL_DATA\(\d*,(\w+),(\d+),(\d+)\)", (folder / "_obj_dir" / "outputs.h").read_text())]
    if order != OUTPUT_PARTS:
        raise SystemExit(f"{top}: the shim orders the outputs {order}, not {OUTPUT_PARTS}")
    target = corner.folder / f"{top}.so"
    library.rename(target)
    return target


def cards(library, inputs, outputs, vdd, analog_inputs=None):
    """d_cosim between bridges with 2 ns edges; each output drives its line through a logic output's resistance.

    Inputs not in analog_inputs (all of them by default) must already be digital nodes named NAME_digital."""
    if len(outputs) != OUTPUT_BITS:
        raise SystemExit(f"the controller has {OUTPUT_BITS} outputs, not {len(outputs)}")
    analog_inputs = inputs if analog_inputs is None else analog_inputs
    digital_in = [f"{name}_digital" for name in inputs]
    digital_out = [f"{name}_digital" for name in outputs]
    lines = [f"abridge_in [{' '.join(analog_inputs)}] [{' '.join(name + '_digital' for name in analog_inputs)}] to_logic",
             f".model to_logic adc_bridge in_low={vdd * 0.5} in_high={vdd * 0.5} rise_delay=1n fall_delay=1n",
             f"acontroller [{' '.join(digital_in)}] [{' '.join(digital_out)}] controller",
             f'.model controller d_cosim simulation="{library}"',
             f"abridge_out [{' '.join(digital_out)}] [{' '.join(name + '_drive' for name in outputs)}] to_analog",
             f".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n"]
    lines += [f"r_{name} {name}_drive {name} {spicedeck.LINE_RESISTANCE}" for name in outputs]
    return "\n".join(lines)


WORD = re.compile(r"(?m)^word (\d+) = (-?\d+) d1 = (-?\d+) d2 = (-?\d+)\s*$")


def engine_words(log):
    """(d1, d2, w) for each word index that the engine's wrapper printed; d1 and d2 come in half
    units, the word in units. A word printed twice, or not the sum of its halves, is an error."""
    found = {}
    for index, word, first, second in WORD.findall(log):
        index = int(index)
        if index in found:
            raise ValueError(f"word {index} was stored twice")
        if 2 * int(word) != int(first) + int(second):
            raise ValueError(f"word {index} = {word} is not (d1 + d2) / 2 = ({first} + {second}) / 2")
        found[index] = (int(first) / 2, int(second) / 2, int(word))
    return found


# The clock's first rising edge starts at 0.5 us, and the analog clock and reset ramp over 2 ns.
CLOCK_START_US = 0.5
# An analog edge crosses the bridge's threshold half way up its ramp and reaches the RTL 1 ns later.
EDGE_DELAY_US = 0.002


def clock_table(path, release_us, stop_us):
    """The clock and reset for d_source, each edge when the analog sources' edge would reach the RTL.

    Each line holds a time in seconds and the states of clk and rst_n; the clock runs at 1 MHz up to stop_us.
    """
    if not 0 < release_us < stop_us:
        raise ValueError(f"the reset must be released within the run, not at {release_us:g} us of {stop_us:g} us")
    changes = [(release_us + EDGE_DELAY_US, "rst_n", "1s")]
    cycle = 0
    while CLOCK_START_US + cycle + EDGE_DELAY_US < stop_us:
        changes.append((CLOCK_START_US + cycle + EDGE_DELAY_US, "clk", "1s"))
        if CLOCK_START_US + cycle + 0.5 + EDGE_DELAY_US < stop_us:
            changes.append((CLOCK_START_US + cycle + 0.5 + EDGE_DELAY_US, "clk", "0s"))
        cycle += 1
    state = {"clk": "0s", "rst_n": "0s"}
    rows = {0.0: "0s 0s"}
    for time, name, level in sorted(changes):
        state[name] = level
        # edges that meet at one instant share a row
        rows[round(time * 1e-6, 15)] = f"{state['clk']} {state['rst_n']}"
    Path(path).write_text("".join(f"{time:.12g} {levels}\n" for time, levels in rows.items()))
    return cycle


def engine_circuit(library, vdd, release_us=1.5, clock_file=None):
    """Supply, iref, clock and reset, the controller between its bridges, the analog top and the LED
    stand-in, for the benches whose RTL answers to cmp.

    The clock and reset are analog sources through their source impedances, or with clock_file, the
    digital table that clock_table() wrote, which spares the analog steps of 400 edges a run.
    """
    outputs = ["pd", "swap", "eq", "cmp_clk", *spicedeck.LINES]
    supply = ("vdd vdd 0 {vdd}\nvled vled 0 {vdd}\n"
              "iref vdd iref_source 1u\nriref vdd iref_source 100meg\nvref_meter iref_source iref 0\n")
    if clock_file is None:
        clock = ("vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)\nrclk clk_source clk 200\n"
                 f"vreset reset_source 0 pwl(0 0 {release_us:g}u 0 {release_us + 0.002:g}u {{vdd}})\n"
                 "rreset reset_source rst_n 200\n"
                 + cards(library, ["clk", "rst_n", "cmp"], outputs, vdd) + "\n")
    else:
        clock = (f"aclock [clk_digital rst_n_digital] clock_table\n"
                 f'.model clock_table d_source(input_file="{clock_file}")\n'
                 + cards(library, ["clk", "rst_n", "cmp"], outputs, vdd, analog_inputs=["cmp"]) + "\n")
    return (supply + clock
            + spicedeck.top_instance(nodes={"out": "out"}) + "\n"
            "xled vled out led_mirror\n")
