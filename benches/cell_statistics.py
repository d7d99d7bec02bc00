"""Cells bench: spread of many cell and comparator instances, then the model's yield at this corner."""

import math
import re
import sys
from pathlib import Path

import numpy as np

import cells
import spicedeck

sys.path.insert(0, str(spicedeck.ROOT))
from model import scitrim_model as model  # noqa: E402

# Instances in the spread and offset decks. ngspice's subcircuit expansion time grows with the
# square of the kit devices in a deck (about 25 s for 800), so the decks stay near 1,000 devices.
UNARY_COUNT = 64
UNIT_COUNT = 128
CDAC_COUNT = 128
COMPARATORS = 16

# comparator ramp: held low for HOLD_CYCLES, then up by 2 RAMP over RAMP_CYCLES
RAMP = 40e-3
HOLD_CYCLES = 3
RAMP_CYCLES = 40
CLOCK = 1e-6
FIRST_EDGE = 0.5e-6
# the SR latch follows a clock edge within a few ns; a later rise is no decision of that edge
DECISION_DELAY = 0.3e-6

# hz held at ref through an inductor, which is open at the probe frequency
PROBE_FREQUENCY = 1e6
HOLD_INDUCTANCE = 1e6
# hz must look like a capacitor at the probe frequency
MAX_LOSS = 0.2

NOISE_BAND = (1e3, 10e9)
YIELD_SAMPLES = 10000
YIELD_SEED = 1

PATH_DEVICES = ("xsource", "xcascode", "xout")
BIAS = "xbias vdd 0 iref pd vbn vbq vcn vcp vbc scitrim_bias\n"


# Measurements

def current_path(text, name):
    """A cell of the array's schematic cut down to the devices that carry its current to out.

    The source, cascode and out switch are the schematic's own lines; the out switch's gate becomes
    a port, which stands for the local driver's output at the rail. The bus and dump switches are off
    and their drivers static, so leaving them out saves ngspice's expansion time and changes no
    current we read."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends\b", text)
    if not found:
        raise ValueError(f"no subcircuit {name}")
    words = found.group(1).split()
    ports = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    if ports[:5] != ["vdd", "vss", ports[2], "vcn", "out"]:
        raise ValueError(f"{name} does not start with the ports vdd vss bias vcn out")
    devices = {}
    for line in found.group(2).split("\n"):
        fields = line.split()
        if fields and fields[0].lower() in PATH_DEVICES:
            devices[fields[0].lower()] = line
    missing = [device for device in PATH_DEVICES if device not in devices]
    if missing:
        raise ValueError(f"{name} has no {', '.join(missing)}")
    if devices["xout"].split()[1:4] != ["out", "gate_o", "d"]:
        raise ValueError(f"{name}'s out switch is not out gate_o d")
    header = " ".join([f".subckt path_{name}", *ports[:5], "gate_o", *parameters])
    return "\n".join([header, *(devices[device] for device in PATH_DEVICES), f".ends path_{name}"]) + "\n"


def path_subcircuits(path):
    text = Path(path).read_text()
    return "".join(current_path(text, name) for name in ("scitrim_unary", "scitrim_cell3", "scitrim_cell4"))



def spread(currents, name):
    """Mean and relative sigma of one kind of cell over its instances."""
    values = np.asarray(currents, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise ValueError(f"{name}: need at least three instances")
    if not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise ValueError(f"{name}: every instance must sink a positive current")
    mean = float(np.mean(values))
    return mean, float(np.std(values, ddof=1)) / mean


def cell_figures(unit, unary, cdac, iref):
    """Sigmas, the unary-to-binary ratio and the unit currents against the reference."""
    if not math.isfinite(iref) or not iref > 0:
        raise ValueError(f"the reference current {iref!r} is not a positive number")
    unit_mean, unit_sigma = spread(unit, "unit cells")
    unary_mean, unary_sigma = spread(unary, "unary cells")
    cdac_mean, cdac_sigma = spread(cdac, "C-DAC units")
    return {
        "lsb": unit_mean,
        "sigma_unit": unit_sigma,
        "sigma_unary": unary_sigma,
        "ratio": unary_mean / (64 * unit_mean) - 1,
        "cdac_unit": cdac_mean,
        "sigma_cdac_unit": cdac_sigma,
        "unit_iref": unit_mean / (iref / 25) - 1,
        "cdac_iref": cdac_mean / (iref / 100) - 1,
    }


def capacitance(conductance, susceptance, frequency=PROBE_FREQUENCY, inductance=HOLD_INDUCTANCE):
    """Capacitance of a node from its admittance, less the holding inductor's share."""
    omega = 2 * math.pi * frequency
    for name, value in (("conductance", conductance), ("susceptance", susceptance)):
        if value is None or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"the {name} is missing or not a number")
    cap = (susceptance + 1 / (omega * inductance)) / omega
    if not cap > 0:
        raise ValueError(f"the node is not capacitive ({cap:.3g} F)")
    if abs(conductance) > MAX_LOSS * omega * cap:
        raise ValueError(f"the node's conductance {conductance:.3g} S is too large for a capacitance reading")
    return cap


def ramp(time):
    """Input step of the comparator's ramp above ref at a given time."""
    start = HOLD_CYCLES * CLOCK
    fraction = min(max((time - start) / (RAMP_CYCLES * CLOCK), 0.0), 1.0)
    return -RAMP + 2 * RAMP * fraction


def offset_from_rise(rise):
    """Input offset of one comparator from the time its output first rose on the ramp.

    The decision belongs to the last clock edge before the rise, and the threshold lies between the
    ramp at that edge and at the edge before it."""
    if rise is None or isinstance(rise, bool) or not math.isfinite(rise):
        raise ValueError("the comparator never rose, so its offset lies above the ramp")
    edge = math.floor((rise - FIRST_EDGE) / CLOCK)
    if edge < 1:
        raise ValueError(f"the comparator rose at {rise:.3g} s, before the ramp's first decision")
    decision = FIRST_EDGE + edge * CLOCK
    if rise - decision > DECISION_DELAY:
        raise ValueError(f"the rise at {rise:.3g} s follows no clock edge")
    before, at = ramp(decision - CLOCK), ramp(decision)
    if before <= -RAMP:
        raise ValueError("the comparator rose at the ramp's first step, so its offset lies below the ramp")
    return (before + at) / 2


def input_noise(output_total, gain):
    """Input-referred rms noise at the decision: the preamp's total output noise over its gain."""
    for name, value in (("output noise", output_total), ("gain", gain)):
        if value is None or isinstance(value, bool) or not math.isfinite(value) or not value > 0:
            raise ValueError(f"the {name} {value!r} is not a positive number")
    return output_total / gain


def worst_noise_current(stats):
    """Larger of the two swap states' noise currents at the decision."""
    return max(stats.noise_current(0), stats.noise_current(1))


# Decks

def working_point(corner):
    """ref and the capacitance on hz in both swap states, while unary cell 15 is searched.

    hz is held at ref for the operating point through a large inductor, and a unit AC current
    into hz gives its admittance."""
    swap_high = f"{corner.vdd:g}"
    body = (cells.SUPPLY + cells.controls(pd=0, swap=0, eq=0)
            + spicedeck.line_sources(cells.search_levels("u15"), corner.vdd) + "\n" + cells.circuit()
            + f"ehold hold 0 x1.ref 0 1\nlhold hold x1.hz {HOLD_INDUCTANCE:g}\niprobe 0 x1.hz dc 0 ac 1\n"
            + ".control\nset num_threads=1\n")
    for swap in (0, 1):
        if swap:
            body += f"alter vswap dc = {swap_high}\n"
        body += (f"op\nlet ref_level = v(x1.ref)\necho \"ref_swap{swap} = $&ref_level\"\n"
                 f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}\nlet admittance = 1 / v(x1.hz)\n"
                 f"let hz_g = real(admittance)\nlet hz_b = imag(admittance)\n"
                 f"echo \"hz_g_swap{swap} = $&hz_g\"\necho \"hz_b_swap{swap} = $&hz_b\"\n")
    body += ".endc\n"
    log = spicedeck.run(corner, "working", spicedeck.deck(corner, "ref and hz capacitance in the search of u15", body))
    result = {}
    for swap in (0, 1):
        result[swap] = {
            "ref": spicedeck.echoed(log, f"ref_swap{swap}"),
            "cap": capacitance(spicedeck.echoed(log, f"hz_g_swap{swap}"), spicedeck.echoed(log, f"hz_b_swap{swap}")),
        }
    return result


def cell_spread(corner, level):
    """Current of every instance of the unary cell, the unit cell and the C-DAC unit, each into its own
    out held at the bus's working level, with the bias block of the top on vbn, vbq and vcn."""
    lines = [cells.SUPPLY + "vpd pd 0 0\n" + BIAS + path_subcircuits(spicedeck.ROOT / "spice" / "scitrim_array.sp")]
    instances = {"u": UNARY_COUNT, "l": UNIT_COUNT, "c": CDAC_COUNT}
    for index in range(UNARY_COUNT):
        lines.append(f"xu{index} vdd 0 vbn vcn ou{index} vdd path_scitrim_unary\nvou{index} ou{index} 0 {level:.6f}")
    for index in range(UNIT_COUNT):
        lines.append(f"xl{index} vdd 0 vbn vcn ol{index} vdd path_scitrim_cell3 units=1\n"
                     f"vol{index} ol{index} 0 {level:.6f}")
    for index in range(CDAC_COUNT):
        lines.append(f"xc{index} vdd 0 vbq vcn oc{index} vdd path_scitrim_cell4 units=1\n"
                     f"voc{index} oc{index} 0 {level:.6f}")
    prints = ["print i(vref_meter)"] + [f"print i(vo{kind}{index})" for kind, count in instances.items()
                                          for index in range(count)]
    body = "\n".join(lines) + "\n.control\nset num_threads=1\nop\n" + "\n".join(prints) + "\n.endc\n"
    log = spicedeck.run(corner, "spread", spicedeck.deck(corner, "cell spread", body, top=False))
    # a sink draws its current out of the holding source's positive node, so it reads negative
    found = {kind: [-spicedeck.echoed(log, f"i(vo{kind}{index})") for index in range(count)]
             for kind, count in instances.items()}
    return found["u"], found["l"], found["c"], spicedeck.echoed(log, "i(vref_meter)")


def comparator_offsets(corner, level):
    """Input offset of every comparator instance, from a slow ramp of hz across ref."""
    end = (HOLD_CYCLES + RAMP_CYCLES + 2) * CLOCK
    ramp_corners = [(0.0, -RAMP), (HOLD_CYCLES * CLOCK, -RAMP), ((HOLD_CYCLES + RAMP_CYCLES) * CLOCK, RAMP), (end, RAMP)]
    pwl = " ".join(f"{time:.9g} {level + value:.6f}" for time, value in ramp_corners)
    lines = [cells.SUPPLY + "vpd pd 0 0\n" + BIAS + f"vinn inn 0 {level:.6f}\nvinp inp 0 pwl({pwl})\n"
             f"vclk clk_source 0 pulse(0 {corner.vdd:g} {FIRST_EDGE:g} 2n 2n {CLOCK / 2 - 2e-9:g} {CLOCK:g})\n"
             "rclk clk_source clk 200"]
    for index in range(COMPARATORS):
        lines.append(f"xk{index} vdd 0 inp inn clk pd vbc cmp{index} scitrim_cmp\nck{index} cmp{index} 0 5f")
    measures = [f"meas tran rise{index} when v(cmp{index}) = {corner.vdd / 2:g} rise=1 td={2 * CLOCK:g}"
                for index in range(COMPARATORS)]
    body = ("\n".join(lines) + "\n" + spicedeck.TRANSIENT_OPTIONS + "\n.control\nset num_threads=1\n"
            f"tran 20n {end:g} 0 50n\n" + "\n".join(measures) + "\n.endc\n")
    log = spicedeck.run(corner, "offset", spicedeck.deck(corner, "comparator offsets on a ramp", body, top=False))
    offsets = []
    for index in range(COMPARATORS):
        rises = spicedeck.values(log, f"rise{index}")
        offsets.append(offset_from_rise(rises[-1]))
    return offsets


def preamp_noise(corner, level):
    """Input-referred rms noise of the preamp with both inputs at ref, from .noise.

    KLU breaks .noise, so this deck takes the sparse solver."""
    low, high = NOISE_BAND
    body = (cells.SUPPLY + "vpd pd 0 0\nvclk clk 0 0\n" + BIAS
            + f"vinn inn 0 {level:.6f}\nvinp inp 0 dc {level:.6f} ac 1\n"
            "xk vdd 0 inp inn clk pd vbc cmp scitrim_cmp\nck cmp 0 5f\n.options sparse\n"
            ".control\nset num_threads=1\n"
            f"noise v(xk.pre_n, xk.pre_p) vinp dec 20 {low:g} {high:g}\n"
            "setplot noise1\nlet preamp_gain = mag(onoise_spectrum[0] / inoise_spectrum[0])\n"
            "echo \"preamp_gain = $&preamp_gain\"\n"
            "setplot noise2\necho \"output_noise = $&onoise_total\"\n.endc\n")
    log = spicedeck.run(corner, "noise", spicedeck.deck(corner, "preamp noise", body, top=False))
    return input_noise(spicedeck.echoed(log, "output_noise"), spicedeck.echoed(log, "preamp_gain"))


def main():
    corner = spicedeck.Corner()
    working = working_point(corner)
    level = working[0]["ref"]

    unary, unit, cdac, iref = cell_spread(corner, level)
    figures = cell_figures(unit, unary, cdac, iref)
    offsets = np.array(comparator_offsets(corner, level))
    noise = preamp_noise(corner, level)

    stats = model.Statistics(
        lsb=figures["lsb"], sigma_unit=figures["sigma_unit"], sigma_unary=figures["sigma_unary"],
        ratio=figures["ratio"], cdac_unit=figures["cdac_unit"], sigma_cdac_unit=figures["sigma_cdac_unit"],
        offset_mean=float(np.mean(offsets)), offset_sigma=float(np.std(offsets, ddof=1)), noise=noise,
        hz_cap=(working[0]["cap"], working[1]["cap"]), temp_k=spicedeck.kelvin(),
    )
    result = model.yield_run(stats, YIELD_SAMPLES, YIELD_SEED)
    np.savetxt(corner.folder / "yield.txt", np.column_stack([result["inl"], result["dnl"]]), fmt="%.5f",
               header="calibrated INL and DNL in LSB of each of the model's samples")

    spicedeck.print_number("ref_v", level)
    spicedeck.print_number("iref_ua", iref * 1e6)
    spicedeck.print_number("unit_na", figures["lsb"] * 1e9)
    spicedeck.print_number("unit_sigma_pct", figures["sigma_unit"] * 100)
    spicedeck.print_number("unary_sigma_pct", figures["sigma_unary"] * 100)
    spicedeck.print_number("cdac_unit_na", figures["cdac_unit"] * 1e9)
    spicedeck.print_number("cdac_sigma_pct", figures["sigma_cdac_unit"] * 100)
    spicedeck.print_number("unary_ratio_pct", figures["ratio"] * 100)
    spicedeck.print_number("unit_iref_pct", figures["unit_iref"] * 100)
    spicedeck.print_number("cdac_iref_pct", figures["cdac_iref"] * 100)
    for swap in (0, 1):
        spicedeck.print_number(f"hz_cap_swap{swap}_pf", working[swap]["cap"] * 1e12)
    spicedeck.print_number("offset_mean_mv", stats.offset_mean * 1e3)
    spicedeck.print_number("offset_sigma_mv", stats.offset_sigma * 1e3)
    spicedeck.print_number("offset_worst_mv", float(np.max(np.abs(offsets))) * 1e3)
    spicedeck.print_number("preamp_noise_uv", noise * 1e6)
    spicedeck.print_number("noise_na", worst_noise_current(stats) * 1e9)
    spicedeck.print_number("cdac_need_up_units", result["cdac_need_up"])
    spicedeck.print_number("cdac_need_down_units", result["cdac_need_down"])
    spicedeck.print_number("cdac_margin_units", model.cdac_margin(result))
    spicedeck.print_number("yield_pct", result["yield_pct"])
    # samples whose spare took a failed cell's place, and samples reported bad
    spicedeck.print_number("repaired_pct", result["repaired_pct"])
    spicedeck.print_number("fail_pct", result["fail_pct"])
    spicedeck.print_number("inl_p999_lsb", result["inl_p999"])
    spicedeck.print_number("dnl_p999_lsb", result["dnl_p999"])


if __name__ == "__main__":
    sys.exit(main())
