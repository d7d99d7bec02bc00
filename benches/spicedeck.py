"""Writing and running the ngspice decks of the command benches."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LSB = 40e-9
UNIT = 10e-9
LINE_RESISTANCE = "2k"

UNARY = [f"u{n}" for n in range(1, 17)]
LBITS = [f"l{k}" for k in range(6)]
CBITS = [f"c{k}" for k in range(7)]


def line_names():
    """The controller's select lines in the analog top's port order."""
    names = []
    for cell in UNARY:
        names += [f"{cell}_o", f"{cell}_a"]
    names += ["l0_o", "l0_b", "l1_o", "l1_b"]
    for cell in LBITS[2:]:
        names += [f"{cell}_o", f"{cell}_a", f"{cell}_b"]
    names += ["dm_b"]
    for cell in CBITS:
        names += [f"{cell}_o", f"{cell}_a", f"{cell}_b"]
    return names


LINES = line_names()


class Corner:
    """The corner and sample that signoff asked for, from its environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.seed = os.environ.get("SIGNOFF_SEED", "")


def top_instance(name="x1", nodes=None):
    """The analog top, with its ports on nodes of the same names unless told otherwise."""
    nodes = nodes or {}
    ports = ["vdd", "0", "iref", "out", "pd", "swap", "eq", "cmp_clk", "cmp", *LINES]
    return f"{name} " + " ".join(nodes.get(port, port) for port in ports) + " scitrim"


# A DC point that flips a cell's drivers can take a few hundred Newton iterations. Past the default
# limit of 100 ngspice falls back to gmin stepping, which costs far more. A limit of 1000 was worse
# still, because each gmin step may then spend it all on a point that will not converge.
SWEEP_OPTIONS = ".options itl2=300 klu"

# KLU gives the same currents and search words as ngspice's default sparse solver and takes about a
# fifth less time on the analog top
TRANSIENT_OPTIONS = ".options method=gear klu"

# Held steps
# A DC point that flips a driver throws Newton's first iterates off the rails, and the parked buses
# and the LED node take hundreds of iterations to return. A transient step ramps the same lines
# over RISE, where the node capacitances keep every iterate close, and holds them for HOLD, 20 times
# the ringing of the bias loop after a unary step at ss_cold. Gear, because trapezoidal steps ring
# in the held currents; trtol=100, because only the end of each hold is read. We tried bypass, which
# skips a device whose terminals have not moved: it saved a further quarter, but a held current then
# moved by up to 30 pA over a step's last time step, and a search word moved by one code.
HOLD = 200e-6
RISE = 200e-9
HELD_OPTIONS = ".options method=gear trtol=100 klu"
# Largest change of a held current over its last time step. The worst code seen moved by 7 pA, and
# every code agreed with a DC point within 0.015 nA. We allow 30 pA so that a slower sample does not
# stop the bench, still well under the 0.1 nA to which the sweep must hold its currents.
SETTLED = 30e-12


def deck(corner, title, body, top=True, temp=None):
    """A deck on signoff's models and cells, the analog top and the LED stand-in."""
    parts = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    if temp is not None:
        # ngspice keeps the last .temp card (a later .options temp is ignored), and the mismatch draws
        # do not depend on it, so the deck holds the same sample at another temperature
        parts.insert(2, f".temp {temp:g}")
    if top:
        parts.append(f".include {ROOT / 'spice' / 'scitrim.sp'}")
    parts.append(f".include {ROOT / 'benches' / 'led_mirror.sp'}")
    parts.append(body)
    parts.append(".end")
    return "\n".join(parts) + "\n"


ERRORS = re.compile(r"(?im)^(.*\berror\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*singular matrix.*"
                    r"|.*could not find a valid modelname.*|.*unknown subckt.*|.*no such vector.*|.*not available or has zero length.*)$")


def start_up_folder(corner):
    """signoff's ngspice start-up file less ngbehavior=hsa, in a folder of this run's own.

    Under hsa the kit's mismatch draws come out differently, and with some draws every DC point took
    about 850 Newton iterations, 30 times the usual. Without mismatch both modes agree to 1e-7, so every
    deck of a command bench runs without hsa, which keeps its draws the same from deck to deck.
    """
    given = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if not given.is_file():
        raise SystemExit("signoff gave no ngspice start-up file (SPICE_USERINIT_DIR)")
    folder = corner.folder / "spiceinit"
    folder.mkdir(exist_ok=True)
    lines = [line for line in given.read_text().split("\n") if not line.strip().startswith("set ngbehavior")]
    (folder / ".spiceinit").write_text("\n".join(lines))
    return folder


def run(corner, name, text):
    """Run one deck in the corner's folder; any ngspice error stops the bench.

    No time limit in seconds: each deck ends by its own iteration limits and stop time, so the load
    of the machine cannot decide a result.
    """
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(start_up_folder(corner)))
    before = children_cpu()
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, capture_output=True, text=True,
                          env=environment)
    print(f"cost of deck {name}: {children_cpu() - before:.1f} s CPU", flush=True)
    log = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(log)
    found = [line for line in ERRORS.findall(log) if "warning" not in line.lower()]
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit {done.returncode}"
        raise SystemExit(f"ngspice failed on {name}: {reason.strip()} (see {corner.folder / (name + '.log')})")
    return log


def children_cpu():
    """User plus system CPU seconds of the finished child processes."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def values(log, name):
    """Every value printed as 'name = number'."""
    found = [float(value) for value in re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log)]
    if not found:
        raise SystemExit(f"the deck printed no {name}")
    return found


def read_columns(path, count):
    """The columns that wrdata wrote under wr_singlescale: the sweep variable, then each vector."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != count + 1:
            raise SystemExit(f"{path}: a row has {len(words)} numbers where {count + 1} were expected")
        rows.append([float(word) for word in words])
    if not rows:
        raise SystemExit(f"{path} is empty")
    return [list(column) for column in zip(*rows)]


def line_sources(levels, vdd):
    """DC sources for the select lines, each through a logic output's resistance."""
    cards = []
    for line in LINES:
        level = vdd if levels.get(line, 0) else 0
        cards.append(f"v_{line} {line}_drive 0 {level}")
        cards.append(f"r_{line} {line}_drive {line} {LINE_RESISTANCE}")
    return "\n".join(cards)


def normal_levels(code, correction):
    """Select lines in normal operation for a code and a C-DAC correction word."""
    levels = {}
    for n in range(1, 16):
        levels[f"u{n}_o"] = int(code >> 6 >= n)
    for k in range(6):
        levels[f"l{k}_o"] = code >> k & 1
    for k in range(7):
        levels[f"c{k}_o"] = correction >> k & 1
    return levels


def held_ends(count, holds=None):
    """End time of each held step: HOLD each, or the lengths in holds."""
    holds = [HOLD] * count if holds is None else list(holds)
    if len(holds) != count or not all(RISE < hold <= HOLD for hold in holds):
        raise SystemExit(f"{count} held steps need {count} holds longer than the ramp and at most {HOLD:g} s")
    ends, time = [], 0.0
    for hold in holds:
        time += hold
        ends.append(time)
    return ends


def held_sources(steps, vdd, holds=None):
    """Select lines as PWL sources through the line resistance, one held step for each set in steps.

    Each set names the lines raised during that step; a line that changes ramps over RISE at the
    step's start. Step i lasts HOLD, or holds[i] when given.
    """
    if not steps:
        raise SystemExit("a held sweep needs at least one step")
    cards = []
    for line in LINES:
        levels = [vdd if line in raised else 0.0 for raised in steps]
        cards.append(f"v_{line} {line}_drive 0 " + held_value(levels, holds))
        cards.append(f"r_{line} {line}_drive {line} {LINE_RESISTANCE}")
    return "\n".join(cards)


def held_value(levels, holds=None):
    """A source's value that takes levels[i] during held step i, ramping over RISE where it changes."""
    ends = held_ends(len(levels), holds)
    corners = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = ends[index - 1]
            corners += [(start, levels[index - 1]), (start + RISE, levels[index])]
    if len(corners) == 1:
        return f"{levels[0]:g}"
    return "pwl(" + " ".join(f"{time:.10g} {level:g}" for time, level in corners) + ")"


def held_analysis(count, holds=None):
    """The transient that runs count held steps; tstep sets only the first time step."""
    return f"tran {HOLD / 100:g} {held_ends(count, holds)[-1]:.10g} 0 {HOLD / 2:g}"


def held_points(path, count, settled=(0,), holds=None):
    """Every column at the end of each held step, from wrdata's output of a held transient.

    The end of each step is a breakpoint, so ngspice lands on it. A step fails the bench unless the
    columns listed in settled changed by less than SETTLED over its last time step.
    """
    rows = [[float(word) for word in line.split()] for line in Path(path).read_text().split("\n") if line.strip()]
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise SystemExit(f"{path} is empty or ragged")
    times = [row[0] for row in rows]
    ends = held_ends(count, holds)
    picked = []
    index = 0
    for step, end in enumerate(ends):
        start = ends[step - 1] if step else 0.0
        while index < len(rows) and times[index] < end - 1e-6 * HOLD:
            index += 1
        if index >= len(rows) or abs(times[index] - end) > 1e-6 * HOLD:
            raise SystemExit(f"{path}: no time point at the end of held step {step}")
        if index == 0 or times[index - 1] < start + RISE:
            raise SystemExit(f"{path}: held step {step} has no time point after its ramp")
        for column in settled:
            moved = rows[index][column + 1] - rows[index - 1][column + 1]
            if abs(moved) > SETTLED:
                raise SystemExit(f"{path}: held step {step} did not settle, column {column} moved {moved:.3g}")
        picked.append(rows[index][1:])
    if index != len(rows) - 1:
        raise SystemExit(f"{path}: the transient ran past its last held step")
    return [list(column) for column in zip(*picked)]


def print_number(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def echoed(log, name):
    """The one value that a deck echoed as 'name = number'."""
    found = values(log, name)
    if len(found) != 1:
        raise SystemExit(f"the deck printed {name} {len(found)} times")
    return found[0]


def kelvin():
    """The corner's temperature in kelvin."""
    try:
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise SystemExit("signoff gave no temperature (SIGNOFF_TEMP)") from None
    if not -60 <= celsius <= 200:
        raise SystemExit(f"SIGNOFF_TEMP = {celsius:g} C is no corner of this design")
    return celsius + 273.15
