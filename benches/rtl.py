"""The controller's self-checking bench and its reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "cases"
BENCHES = {
    "controller_bench": ROOT / "tests" / "rtl" / "controller_bench.sv",
    "controller_reset_bench": ROOT / "tests" / "rtl" / "controller_reset_bench.sv",
}


def simulate(top, cases, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"{tool} is not installed, so the controller bench cannot run")
    binary = Path(work) / f"{top}.vvp"
    sources = [*RTL, ROOT / "benches" / "line_pack.sv", BENCHES[top]]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SystemExit(f"iverilog failed on {top}:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+cases={cases}/"], capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    (Path(work) / f"{top}.log").write_text(output)
    if ran.returncode != 0:
        raise SystemExit(f"vvp failed on {top}:\n{output[-3000:]}")
    return output


def run_benches(cases, work):
    return tuple(simulate(top, cases, work) for top in BENCHES)


def counts(output, names, source):
    """Each name exactly once, as a whole line 'name = integer'."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = (.*)$", output)
        if len(found) != 1 or not re.fullmatch(r"\d+", found[0].strip()):
            raise SystemExit(f"{source}: expected one line '{name} = N', found {found}")
        values[name] = int(found[0])
    return values


def figures(bench_output, reset_output):
    bench = counts(bench_output, ("checks", "failures"), "controller bench")
    reset = counts(reset_output, ("samples", "unknown_outputs"), "reset test")
    if bench["checks"] == 0 or reset["samples"] == 0:
        raise SystemExit("a controller bench checked nothing")
    return {"failures": bench["failures"], "unknown_outputs": reset["unknown_outputs"]}


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rtl_"))
    result = figures(*run_benches(CASES, work))
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
