"""Prints the README's results table from a sign-off run's values.csv.

    python3 doc/results.py build/signoff/scitrim/spec/values.csv
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot"]
SOURCE = {
    "model_agreement": "model against extracted array",
    "drift_inl": "model on extracted-array currents",
    "drift_dnl": "model on extracted-array currents",
    "model_yield": "model on the cells bench's figures",
    "cdac_margin": "model on the cells bench's figures",
    "comparator_noise": "estimate from .noise, schematic comparator",
    "supply": "extracted array plus OpenSTA on the controller's own synthesis",
    "rtl_bench": "RTL in Icarus",
    "rtl_reset": "RTL in Icarus",
    "flow_slack": "routed controller, OpenSTA",
    "flow_violations": "routed controller",
    "repair_inl": "model on extracted-array currents with one defect",
    "repair_dnl": "model on extracted-array currents with one defect",
    "repair_flag": "model's rule on extracted-array currents with one defect",
}


def rows():
    """Every row of the configuration with its limit, in the order of the files."""
    found = []
    for name in ("signoff/scitrim.limits.toml", "signoff/scitrim.toml"):
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            found.append(row)
    return found


def limit(row):
    unit = row.get("unit", "")
    if "max" in row:
        return f"at most {row['max']:g} {unit}"
    return f"at least {row['min']:g} {unit}"


def worst_values(path):
    """Each row's worst value at each corner, over its samples ('tt sample 3' counts as tt)."""
    limits = {row["name"]: row for row in rows()}
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            name, corner = record["row"], record["where"].split(" sample ")[0]
            value = float(record["value"])
            pick = min if "min" in limits.get(name, {}) else max
            values[(name, corner)] = pick(values.get((name, corner), value), value)
    if not values:
        raise SystemExit(f"{path} holds no values")
    return values


def main(path):
    values = worst_values(path)
    print("| Row | Limit | tt | ss_cold | ff_hot | Source |")
    print("|---|---|---|---|---|---|")
    for row in rows():
        name = row["name"]
        label = f"{name} (stretch)" if row.get("stretch") else name
        cells = [f"{float(values[(name, corner)]):.4g}" if (name, corner) in values else "" for corner in CORNERS]
        if not any(cells):
            raise SystemExit(f"no value for {name} in {path}")
        print(f"| {label} | {limit(row)} | " + " | ".join(cells) + f" | {SOURCE.get(name, 'extracted array')} |")


if __name__ == "__main__":
    main(sys.argv[1])
