"""Convert bench: the whole analog top in normal operation, driven by the correction RTL in d_cosim."""

import sys

import numpy as np

import calibration
import controller_power
import cosim
import measure
import spicedeck
from calibration import model

HOLD_US = 10
VISITED = [0, 1, 63, 64, 511, 512, 1022, 1023, 0, 1023]
STEP = 9
SUPPLY_CORNER = "tt"
BENCH_SOURCES = ["benches/line_pack.sv", "benches/bench_lines.sv", "benches/convert_bench.sv"]
STEP_BITS = [f"step{bit}" for bit in range(3, -1, -1)]


def main():
    corner = spicedeck.Corner()
    measured = calibration.measure(corner)
    w, words, status = calibration.words(measured)
    # the wrapper's correction path runs over the serving cells of a DAC that replaced no cell
    if tuple(status) != (0, 0):
        raise SystemExit(f"a healthy sample came out with replaced cell {status[0]} and fail {status[1]}")
    model.write_words_hex(corner.folder / "words.hex", words)
    library = cosim.build(corner, "convert_bench", BENCH_SOURCES)

    stop = HOLD_US * len(VISITED) + 5
    outputs = [*STEP_BITS, *spicedeck.LINES]
    body = ("vdd vdd_source 0 {vdd}\nvdd_meter vdd_source vdd 0\nvled vled 0 {vdd}\n"
            "iref vdd_source iref_source 1u\nriref vdd_source iref_source 100meg\nvref_meter iref_source iref 0\n"
            "vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)\nrclk clk_source clk 200\n"
            "vreset reset_source 0 pwl(0 0 1.5u 0 1.502u {vdd})\nrreset reset_source rst_n 200\n"
            "vpd pd_source 0 {vdd}\nrpd pd_source pd 2k\nvswap swap 0 0\nveq eq 0 0\nvcmp_clk cmp_clk 0 0\n"
            + cosim.cards(library, ["clk", "rst_n"], outputs, corner.vdd) + "\n"
            + spicedeck.top_instance(nodes={"out": "out"}) + "\n"
            "vout_meter led_side out 0\nxled vled led_side led_mirror\n"
            # Trapezoidal integration leaves a slow phantom current in the cells, so we use gear.
            + spicedeck.TRANSIENT_OPTIONS + "\n"
            ".control\nset num_threads=1\nset wr_singlescale\n"
            f"tran 50n {stop}u 0 200n\n"
            "wrdata convert.txt i(vout_meter) i(vdd_meter) i(vref_meter) v(u15_o) "
            + " ".join(f"v({bit})" for bit in STEP_BITS) + "\n.endc\n")
    spicedeck.run(corner, "convert", spicedeck.deck(corner, "convert", body))

    columns = [np.array(column) for column in spicedeck.read_columns(corner.folder / "convert.txt", 8)]
    time, out, supply, reference, top_line = columns[:5]
    step = sum((columns[5 + index] > corner.vdd / 2).astype(int) << (3 - index) for index in range(4))
    starts = [time[np.nonzero(step == index)[0][0]] for index in range(len(VISITED)) if (step == index).any()]
    if len(starts) != len(VISITED):
        raise SystemExit(f"the controller applied {len(starts)} codes, not {len(VISITED)}")

    held = []
    for start in starts:
        window = (time > start + HOLD_US * 1e-6 - 2e-6) & (time < start + HOLD_US * 1e-6 - 0.1e-6)
        if window.sum() < 3:
            raise SystemExit(f"too few samples in the hold after {start * 1e6:.1f} us")
        held.append((out[window].mean(), supply[window].mean(), reference[window].mean()))

    errors, lsb = measure.endpoint_errors(VISITED[:8], [row[0] for row in held[:8]])
    for code, error in zip(VISITED[:8], errors):
        print(f"code {code} error = {error:+.4f} LSB")
    for error in errors:
        spicedeck.print_number("code_error_lsb", abs(error))

    rising = np.nonzero((time >= starts[STEP]) & (top_line > corner.vdd / 2))[0]
    if rising.size == 0:
        raise SystemExit("the full-scale step never reached the array's lines")
    window = time >= starts[STEP] - 1e-6
    settle = measure.settling_time(time[window], out[window], time[rising[0]], 0.5 * lsb)
    spicedeck.print_number("settle_us", settle * 1e6)

    full_scale = held[7]
    analog_ua = (full_scale[0] + full_scale[1] + full_scale[2]) * 1e6
    spicedeck.print_number("out_ua", full_scale[0] * 1e6)
    spicedeck.print_number("analog_ua", analog_ua)
    # The supply row is judged at tt alone. The controller's share comes from its own Yosys synthesis to
    # the kit's cells, without clock tree, and OpenSTA power at tt, 1 MHz with the full-scale code held.
    if corner.name == SUPPLY_CORNER:
        controller_ua = controller_power.controller_microamps(corner.folder)
        spicedeck.print_number("controller_synthesised_ua", controller_ua)
        spicedeck.print_number("total_ua", analog_ua + controller_ua)
    spicedeck.print_number("lsb_na", lsb * 1e9)


if __name__ == "__main__":
    sys.exit(main())
