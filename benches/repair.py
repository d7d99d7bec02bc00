"""Repair bench: the spare cell's repair of two defective copies of the extracted array.

The bench writes two copies of the netlist that signoff gives into its run folder, each with one
manufacturing defect: a unit source of SHORTED shorted drain to source, so that the cell's node x sits
at vss, or the cascode of OPENED opened, its drain lifted onto a node of its own. The defects are a
stimulus of this bench alone; the product's netlists never change. On each copy's transistor cell
currents the model searches every cell, applies the failure rule and gives the calibrated INL and DNL
of the repaired DAC. With the argument search, the bench instead runs the transistor searches of the
shorted cell and of the spare with the search engine in d_cosim (make repair, outside CI), and with
calibrate the whole power-up calibration of the short copy with the controller in d_cosim.
"""

import copy
import re
import resource
import sys
from pathlib import Path

import numpy as np

import calibration
import cells
import measure
import spicedeck
from calibration import model

ARRAY = "scitrim_array"
# The defective cells sit away from u15 and L bit 2, whose searches set the reference deck's levels,
# and from the mirror's loads (l2, l5, u15, c5, c6). The reference deck keeps u4 and u11 on the dump,
# which goes to vdd, so their defects leave its figures as they are and one reference deck serves
# both copies. u4 has 3 serving cells below it and 12 above, u11 has 10 and 5, so each repair moves
# the thermometer of many codes, on either side of the middle of the range.
SHORTED = "u4"
OPENED = "u11"
DEFECTS = (("short", SHORTED), ("open", OPENED))
# a shorted unit's channel
SHORT_RESISTANCE = "10"
# A defect moves no other cell's current: in tt sample 1 every other cell of the open copy's full
# cells deck agreed with the shorted copy's within 0.06 pA, and the reference decks within 1e-15 A
# (runs/repair/README.md). So the open copy's deck measures only the two defective cells and one
# healthy cell, which must agree with the shorted copy's within a held point's settling.
CHECKED = "u1"
AGREED = spicedeck.SETTLED

SEARCH_SOURCES = ["benches/line_pack.sv", "benches/bench_lines.sv", "runs/repair/repair_bench.sv"]
SPARE = f"u{model.UNARY_CELLS}"


# Netlist edits

def logical_lines(text):
    """The netlist's lines with every continuation line joined to the line it continues."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+"):
            if not lines:
                raise ValueError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def array_span(lines):
    """First and last line index of the array's subcircuit, its .subckt and .ends lines."""
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)\.subckt\s+{ARRAY}\s", line.strip() + " ")]
    if len(starts) != 1:
        raise ValueError(f"the netlist holds {len(starts)} subcircuits {ARRAY}, not one")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"(?i)\.ends\b", lines[index].strip()):
            return starts[0], index
        if re.match(r"(?i)\.subckt\b", lines[index].strip()):
            break
    raise ValueError(f"the subcircuit {ARRAY} has no .ends")


def transistors(lines, span):
    """(line index, drain, gate, source) of every MOS instance in the array."""
    found = []
    for index in range(span[0] + 1, span[1]):
        fields = lines[index].split()
        if len(fields) >= 6 and fields[0][0] in "xXmM" and "fet" in fields[5].lower():
            found.append((index, fields[1].lower(), fields[2].lower(), fields[3].lower()))
    return found


def cell_number(cell):
    """The number of a unary cell from its name, u1 to u16."""
    found = re.fullmatch(r"u(\d+)", str(cell))
    if not found or not 1 <= int(found.group(1)) <= model.UNARY_CELLS:
        raise ValueError(f"{cell!r} is no unary cell u1 to u{model.UNARY_CELLS}")
    return int(found.group(1))


def unary_node(cell, node):
    """The flattened name of a unary cell's node in the extracted array."""
    return f"xu{cell_number(cell)}_{node}"


def short_unit(text, cell, resistance=SHORT_RESISTANCE):
    """The netlist with one unit source of a unary cell shorted: the cell's node x tied to vss.

    A unit's drain is the cell's node x and its source is vss, so a resistor between them is that
    unit's short, whatever the other units do."""
    lines = logical_lines(text)
    span = array_span(lines)
    node = unary_node(cell, "x")
    units = [device for device in transistors(lines, span) if device[1:] == (node, "vbn", "vss")]
    if not units:
        raise ValueError(f"no unit source of {cell} (drain {node}, gate vbn, source vss) in {ARRAY}")
    lines.insert(span[1], f"rdefect_short_{cell} {node} vss {resistance}")
    return "\n".join(lines)


def open_cascode(text, cell):
    """The netlist with the cascode of a unary cell opened: its drain lifted onto a node of its own."""
    lines = logical_lines(text)
    span = array_span(lines)
    drain, source = unary_node(cell, "d"), unary_node(cell, "x")
    lifted = f"{drain}_open"
    devices = transistors(lines, span)
    if any(lifted in (device[1], device[2], device[3]) for device in devices):
        raise ValueError(f"the node {lifted} is already in use")
    cascodes = [device for device in devices if device[1:] == (drain, "vcn", source)]
    if not cascodes:
        raise ValueError(f"no cascode of {cell} (drain {drain}, gate vcn, source {source}) in {ARRAY}")
    for index, *_ in cascodes:
        fields = lines[index].split()
        fields[1] = lifted
        lines[index] = " ".join(fields)
    return "\n".join(lines)


EDITS = {"short": short_unit, "open": open_cascode}


def defective_copy(corner, kind, cell, text):
    """A corner whose folder and netlist are those of one defective copy, in a folder of its own."""
    folder = corner.folder / kind
    folder.mkdir(exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(EDITS[kind](text, cell) + "\n")
    found = copy.copy(corner)
    found.folder = folder
    found.netlist = str(netlist)
    return found


# Status

def flag_count(copies):
    """Defective cells not flagged plus healthy cells flagged, over every copy, and one for each fail bit.

    copies holds (defective cell number, replaced cell, fail bit) for each copy, as the status tells
    them: the replaced cell is the one flagged, 0 for none."""
    count = 0
    for entry in copies:
        if len(entry) != 3:
            raise ValueError(f"a copy's status needs the defective cell, the replaced cell and the fail bit, got {entry!r}")
        defective, replaced, fail = entry
        for name, value, low in (("defective cell", defective, 1), ("replaced cell", replaced, 0)):
            if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= model.UNARY_CELLS:
                raise ValueError(f"the {name} {value!r} is no cell number")
        if fail not in (0, 1) or isinstance(fail, bool):
            raise ValueError(f"the fail bit {fail!r} is neither 0 nor 1")
        count += int(replaced != defective) + int(replaced not in (0, defective)) + fail
    return count


# Runs

def repaired(measured):
    """Search words, status and the repaired DAC's calibrated INL and DNL on one copy's cells."""
    w, stored, (replaced, fail) = calibration.words(measured)
    voltages = calibration.code_voltages(measured)
    inl, dnl = model.inl_dnl(calibration.predicted_output(measured, stored, voltages, replaced))
    return {"w": w, "replaced": int(replaced), "fail": int(fail), "inl": inl, "dnl": dnl}


def merged_points(full, partial, changed, checked=CHECKED, agreed=AGREED):
    """The points of a copy whose deck measured only some cells: those cells and its own LED curve and
    iref from partial, every other cell from the full deck of the other copy.

    The checked cell, measured by both decks, must agree within agreed at every reading."""
    first, second = full["cells"], partial["cells"]
    readings = [(first["out"][checked][index], second["out"][checked][index]) for index in range(2)]
    readings.append((first["bus"][checked], second["bus"][checked]))
    moved = max(abs(a - b) for a, b in readings)
    if not moved <= agreed:
        raise SystemExit(f"{checked} moved {moved:.3g} A between the two copies' decks, more than {agreed:.3g} A")
    cells_found = {"out": dict(first["out"]), "bus": dict(first["bus"]), "leakage": second["leakage"],
                   "iref": second["iref"]}
    for cell in changed:
        cells_found["out"][cell] = second["out"][cell]
        cells_found["bus"][cell] = second["bus"][cell]
    return {"led": partial["led"], "cells": cells_found}


def linearity_main(corner):
    text = Path(corner.netlist).read_text()
    copies = {kind: defective_copy(corner, kind, cell, text) for kind, cell in DEFECTS}
    # One reference deck serves both copies: it keeps both defective cells on the dump (see DEFECTS).
    levels, into_hz = cells.reference_points(copies["short"])
    full = cells.cell_points(copies["short"], levels["u15"])
    changed = [cell for _, cell in DEFECTS]
    partial = cells.cell_points(copies["open"], levels["u15"], chosen=[*changed, CHECKED])
    points = {"short": full, "open": merged_points(full, partial, changed)}
    results = {}
    for kind, cell in DEFECTS:
        result = repaired(calibration.assemble(levels, into_hz, points[kind]))
        results[kind] = result
        index = model.WORD_NAMES.index(cell)
        print(f"{kind} copy: defect at {cell}, its word {result['w'][index]:+d}, replaced cell {result['replaced']}, "
              f"fail {result['fail']}")
        print(f"{kind} copy words: " + " ".join(f"{name} {word:+d}" for name, word in zip(model.WORD_NAMES, result["w"])))
        spicedeck.print_number(f"{kind}_replaced", result["replaced"])
        spicedeck.print_number(f"{kind}_fail", result["fail"])
        spicedeck.print_number(f"{kind}_inl_lsb", result["inl"])
        spicedeck.print_number(f"{kind}_dnl_lsb", result["dnl"])
    spicedeck.print_number("repair_inl_lsb", max(result["inl"] for result in results.values()))
    spicedeck.print_number("repair_dnl_lsb", max(result["dnl"] for result in results.values()))
    spicedeck.print_number("repair_flag_count", flag_count(
        [(cell_number(cell), results[kind]["replaced"], results[kind]["fail"]) for kind, cell in DEFECTS]))


# The search engine's timing, as in benches/search.py, for two cells
RELEASE_US = 1.5
SEARCHED_CELLS = (SHORTED, SPARE)
LIMIT = re.compile(r"(?m)^limit (\d+) = (\d+)\s*$")


def bench_indices(path):
    """The word indices that the d_cosim wrapper searches, in its order, from its source."""
    found = re.search(r"localparam int SEARCHED \[\d+\] = '\{([^}]*)\}", Path(path).read_text())
    if not found:
        raise ValueError(f"{path} names no SEARCHED cells")
    return [int(value) for value in found.group(1).split(",")]


def engine_limits(log):
    """The engine's own at-limit flag of each word index that the wrapper printed."""
    found = {}
    for index, flag in LIMIT.findall(log):
        index, flag = int(index), int(flag)
        if index in found:
            raise ValueError(f"word {index} has two limit flags")
        if flag not in (0, 1):
            raise ValueError(f"word {index} has the limit flag {flag}, neither 0 nor 1")
        found[index] = flag
    return found


def search_main(corner):
    import cosim
    import search

    indices = [model.WORD_NAMES.index(cell) for cell in SEARCHED_CELLS]
    if bench_indices(spicedeck.ROOT / SEARCH_SOURCES[-1]) != indices:
        raise SystemExit(f"{SEARCH_SOURCES[-1]} does not search {', '.join(SEARCHED_CELLS)} in that order")
    text = Path(corner.netlist).read_text()
    shorted = defective_copy(corner, "short", SHORTED, text)
    measured = calibration.measure(shorted)
    expected = {cell: calibration.search(measured, cell) for cell in model.WORD_NAMES}
    library = cosim.build(shorted, "repair_bench", SEARCH_SOURCES)
    last_word = RELEASE_US + search.WAKE_CYCLES - 1 + len(SEARCHED_CELLS) * search.CELL_CYCLES - 1
    stop = last_word + 1
    clock_file = shorted.folder / "clock.txt"
    cosim.clock_table(clock_file, RELEASE_US, stop)
    body = (cosim.engine_circuit(library, corner.vdd, RELEASE_US, clock_file=clock_file)
            + spicedeck.TRANSIENT_OPTIONS + "\n"
            ".control\nset num_threads=1\nsave v(cmp)\n"
            f"tran 50n {stop:g}u 0 1u\n.endc\n")
    log = spicedeck.run(shorted, "search", spicedeck.deck(shorted, "searches of the shorted cell and the spare", body))
    try:
        found = cosim.engine_words(log)
        flags = engine_limits(log)
    except ValueError as error:
        raise SystemExit(str(error)) from None
    mismatched = 0
    for cell, index in zip(SEARCHED_CELLS, indices):
        if index not in found or index not in flags:
            raise SystemExit(f"the engine returned no word or no limit flag for {cell}")
        for source, (d1, d2, w) in (("transistors", found[index]), ("model", expected[cell])):
            limit = int(model.search_at_limit(d1) or model.search_at_limit(d2))
            print(f"{cell} {source}: d1 = {d1:+.1f} d2 = {d2:+.1f} w = {w:+d} at limit {limit}")
        d1, d2, _ = found[index]
        mismatched += int(flags[index] != int(model.search_at_limit(d1) or model.search_at_limit(d2)))
        spicedeck.print_number(f"{cell}_word_error_codes", measure.word_error(found[index][2], expected[cell][2]))
        spicedeck.print_number(f"{cell}_at_limit", flags[index])
    # the engine's flag against the rule on its own halves
    spicedeck.print_number("limit_flag_mismatches", mismatched)

    # the status with the transistor words of these two cells among the model's words of the others
    searches = dict(expected)
    for cell, index in zip(SEARCHED_CELLS, indices):
        searches[cell] = found[index]
    w = [int(searches[name][2]) for name in model.WORD_NAMES]
    at_limit = [model.search_at_limit(searches[name][0]) or model.search_at_limit(searches[name][1])
                for name in model.WORD_NAMES]
    replaced, fail = model.repair_status(np.array(w, dtype=np.int64), at_limit)
    print(f"status with the transistor words of {' and '.join(SEARCHED_CELLS)}: replaced cell {replaced}, fail {fail}")
    spicedeck.print_number("replaced", replaced)
    spicedeck.print_number("fail", fail)


def calibrate_main(corner):
    """The whole power-up calibration, sequencer and all, on the short copy."""
    import calibrate

    calibrate.run(defective_copy(corner, "short", SHORTED, Path(corner.netlist).read_text()))


def main(argv):
    corner = spicedeck.Corner()
    if argv == ["search"]:
        search_main(corner)
    elif argv == ["calibrate"]:
        calibrate_main(corner)
    elif not argv:
        linearity_main(corner)
    else:
        raise SystemExit(f"usage: repair.py [search | calibrate], not {' '.join(argv)}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cost of run: {used.ru_utime + used.ru_stime:.1f} s CPU")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
