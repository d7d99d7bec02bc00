"""Search bench: the wake-up and both swapped searches on transistors, against the model's search on the same currents."""

import sys

import calibration
import cosim
import measure
import spicedeck

# word index in the engine's order, and the cell's name
SEARCHED = {18: "u15", 3: "l5", 0: "l2"}
BENCH_SOURCES = ["benches/line_pack.sv", "benches/bench_lines.sv", "benches/search_bench.sv"]

# Engine timing in 1 us clock cycles, from rtl/scitrim_search.sv and benches/search_bench.sv. A cell
# takes the bench's wait of IDLE cycles, the start, a settle, two searches of 8 comparisons of 2 cycles
# with a settle between them, and the cycle that prints its word. The first cell's wake-up takes the
# place of its settle.
RELEASE_US = 1.5
IDLE = 2
WAKE_CYCLES = 64
CELL_CYCLES = IDLE + 1 + 1 + 2 * 2 * 8 + 1 + 1
# The release edge is the first of the run's cycles, so the last word is printed 176 cycles after it,
# at 177.5 us. We stop one cycle later: an engine one cycle longer returns no word and fails the bench.
LAST_WORD_US = RELEASE_US + WAKE_CYCLES - 1 + len(SEARCHED) * CELL_CYCLES - 1
STOP_US = LAST_WORD_US + 1


def engine_words(log):
    """(d1, d2, w) in units for each searched cell, from the wrapper's lines in the engine's order."""
    try:
        found = cosim.engine_words(log)
    except ValueError as error:
        raise SystemExit(str(error)) from None
    for index, name in SEARCHED.items():
        if index not in found:
            raise SystemExit(f"the engine returned no word for {name}")
    return {name: found[index] for index, name in SEARCHED.items()}


def main():
    corner = spicedeck.Corner()
    measured = calibration.measure(corner)
    expected = {name: calibration.search(measured, name) for name in SEARCHED.values()}
    library = cosim.build(corner, "search_bench", BENCH_SOURCES)
    clock_file = corner.folder / "clock.txt"
    cosim.clock_table(clock_file, RELEASE_US, STOP_US)

    # Trapezoidal integration leaves a slow phantom current in the cells, so we use gear. The clock is
    # digital and the step may grow to 1 us, so the wake-up costs few steps. We keep ngspice's reltol:
    # at 3e-3 one comparison of u15 at ss_cold, sample 1, came out the other way.
    body = (cosim.engine_circuit(library, corner.vdd, RELEASE_US, clock_file=clock_file)
            + spicedeck.TRANSIENT_OPTIONS + "\n"
            ".control\nset num_threads=1\nsave v(cmp)\n"
            f"tran 50n {STOP_US:g}u 0 1u\n.endc\n")
    log = spicedeck.run(corner, "search", spicedeck.deck(corner, "search", body))

    # analog figures of this sample beside the word counts, so the samples can be told apart
    pairs = dict(zip(calibration.SEARCHED, calibration.model.search_pairs(measured["bus"])))
    for name in SEARCHED.values():
        spicedeck.print_number(f"{name}_bus_na", pairs[name][0] * 1e9)
    for swap in (0, 1):
        spicedeck.print_number(f"mirror_gain_swap{swap}", measured["mirror"][swap]["gain"])
        spicedeck.print_number(f"mirror_offset_swap{swap}_na", measured["mirror"][swap]["offset"] * 1e9)

    found = engine_words(log)
    for name in SEARCHED.values():
        for source, (d1, d2, w) in (("transistors", found[name]), ("model", expected[name])):
            print(f"{name} {source}: d1 = {d1:+.1f} d2 = {d2:+.1f} w = {w:+d}")
        figure = "l2_word_error_codes" if name == "l2" else "word_error_codes"
        spicedeck.print_number(figure, measure.word_error(found[name][2], expected[name][2]))


if __name__ == "__main__":
    sys.exit(main())
