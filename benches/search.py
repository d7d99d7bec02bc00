"""Search bench: the wake-up and both swapped searches on transistors, against the model's search on the same currents."""

import re
import sys

import calibration
import cosim
import measure
import spicedeck

# word index in the engine's order, and the cell's name
SEARCHED = {18: "u15", 3: "l5", 0: "l2"}
BENCH_SOURCES = ["benches/line_pack.sv", "benches/bench_lines.sv", "benches/search_bench.sv"]
# The last word comes out at 177.5 us, after the wake-up and three cells of about 36 cycles at 1 MHz.
STOP_US = 200


def main():
    corner = spicedeck.Corner()
    measured = calibration.measure(corner)
    expected = {name: calibration.search(measured, name) for name in SEARCHED.values()}
    library = cosim.build(corner, "search_bench", BENCH_SOURCES)

    body = (cosim.engine_circuit(library, corner.vdd)
            # Trapezoidal integration leaves a slow phantom current in the cells, so we use gear.
            + spicedeck.TRANSIENT_OPTIONS + "\n"
            ".control\nset num_threads=1\n"
            f"tran 50n {STOP_US}u 0 100n\n.endc\n")
    log = spicedeck.run(corner, "search", spicedeck.deck(corner, "search", body))

    # analog figures of this sample beside the word counts, so the samples can be told apart
    pairs = dict(zip(calibration.SEARCHED, calibration.model.search_pairs(measured["bus"])))
    for name in SEARCHED.values():
        spicedeck.print_number(f"{name}_bus_na", pairs[name][0] * 1e9)
    for swap in (0, 1):
        spicedeck.print_number(f"mirror_gain_swap{swap}", measured["mirror"][swap]["gain"])
        spicedeck.print_number(f"mirror_offset_swap{swap}_na", measured["mirror"][swap]["offset"] * 1e9)

    found = {}
    for cell, word, first, second in re.findall(r"(?m)^word (\d+) = (-?\d+) d1 = (-?\d+) d2 = (-?\d+)\s*$", log):
        found[int(cell)] = (int(first) / 2, int(second) / 2, int(word))
    for index, name in SEARCHED.items():
        if index not in found:
            raise SystemExit(f"the engine returned no word for {name}")
        for source, (d1, d2, w) in (("transistors", found[index]), ("model", expected[name])):
            print(f"{name} {source}: d1 = {d1:+.1f} d2 = {d2:+.1f} w = {w:+d}")
        figure = "l2_word_error_codes" if name == "l2" else "word_error_codes"
        spicedeck.print_number(figure, measure.word_error(found[index][2], expected[name][2]))


if __name__ == "__main__":
    sys.exit(main())
