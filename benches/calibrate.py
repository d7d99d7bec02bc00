"""Full power-up calibration on transistors: the whole controller in d_cosim, all 20 searches."""

import re
import resource
import sys

import numpy as np

import calibration
import cosim
import measure
import spicedeck
from calibration import model

BENCH_SOURCES = ["benches/line_pack.sv", "benches/calibrate_bench.sv"]
RELEASE_US = 1.5
# busy lasts 860 cycles, the sums included, after the reset synchroniser lets go
STOP_US = 900


def transistor_words(log):
    """The 20 swap-summed words in the engine's order, from the wrapper's lines; each must appear once."""
    found = {index: word for index, (_, _, word) in cosim.engine_words(log).items()}
    missing = [model.WORD_NAMES[index] for index in range(model.WORD_COUNT) if index not in found]
    if missing or len(found) != model.WORD_COUNT:
        raise ValueError(f"no word for {', '.join(missing) or 'an unknown cell'}")
    controller_status(log)
    return np.array([found[index] for index in range(model.WORD_COUNT)], dtype=np.int64)


DONE = re.compile(r"(?m)^calibration done status replaced = (\d+) fail = (\d+)\s*$")


def controller_status(log):
    """The controller's own status (replaced cell, fail bit), printed once as busy falls."""
    found = DONE.findall(log)
    if not found:
        raise ValueError("busy never fell")
    if len(found) != 1:
        raise ValueError(f"busy fell {len(found)} times")
    replaced, fail = (int(value) for value in found[0])
    if not 0 <= replaced <= model.UNARY_CELLS or fail not in (0, 1):
        raise ValueError(f"the controller's status {replaced}, {fail} is out of range")
    return replaced, fail


def transistor_status(log):
    """The repair's status (replaced cell, fail bit) from the transistor searches' words and halves."""
    found = cosim.engine_words(log)
    w = transistor_words(log)
    at_limit = [model.search_at_limit(found[index][0]) or model.search_at_limit(found[index][1])
                for index in range(model.WORD_COUNT)]
    return model.repair_status(w, at_limit)


def run(corner):
    """The whole calibration on the corner's netlist, with the words, the status and the INL they give."""
    measured = calibration.measure(corner)
    expected, _, expected_status = calibration.words(measured)
    library = cosim.build(corner, "calibrate_bench", BENCH_SOURCES)

    body = (cosim.engine_circuit(library, corner.vdd, RELEASE_US)
            + spicedeck.TRANSIENT_OPTIONS + "\n"
            # The words come from the wrapper's own lines, so only cmp is kept. Saving every node
            # grew each run to about 3 GB over the 0.8 ms.
            ".control\nset num_threads=1\nsave v(cmp)\n"
            f"tran 50n {STOP_US}u 0 100n\n.endc\n")
    log = spicedeck.run(corner, "calibrate", spicedeck.deck(corner, "calibrate", body))
    found = transistor_words(log)
    status = transistor_status(log)

    print("cell  transistors  model")
    for name, ours, theirs in zip(model.WORD_NAMES, found, expected):
        print(f"{name:>4}  {ours:+11d}  {theirs:+5d}")
    errors = [measure.word_error(ours, theirs) for ours, theirs in zip(found, expected)]
    spicedeck.print_number("worst_word_error_codes", max(errors))
    spicedeck.print_number("words_off_by_more_than_one", sum(error > 1 for error in errors))

    # the controller's status against the model's rule on the transistor words and on the DC words
    controller = controller_status(log)
    for source, (replaced, fail) in (("controller", controller), ("transistor", status), ("model", expected_status)):
        print(f"{source} status: replaced cell {replaced}, fail {fail}")
    spicedeck.print_number("status_mismatch", int(tuple(status) != tuple(expected_status))
                           + int(tuple(controller) != tuple(status)))

    voltages = calibration.code_voltages(measured)
    for source, words, (replaced, _) in (("transistor", found, status), ("model", expected, expected_status)):
        stored = model.stored_words(words, replaced)
        inl, dnl = model.inl_dnl(calibration.predicted_output(measured, stored, voltages, replaced))
        spicedeck.print_number(f"{source}_words_inl_lsb", inl)
        spicedeck.print_number(f"{source}_words_dnl_lsb", dnl)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spicedeck.print_number("cpu_s", used.ru_utime + used.ru_stime)


def main():
    run(spicedeck.Corner())


if __name__ == "__main__":
    sys.exit(main())
