"""The datasheet's table of rows from a sign-off run: the worst figure of each row at each corner.

Usage: python tools/spec_table.py VALUES_CSV [VALUES_CSV ...]
Each VALUES_CSV is spec/values.csv of a signoff run or sim (build/signoff/NAME/spec/values.csv).
The limits come from signoff/zinchop.limits.toml and the project's own rows in
signoff/zinchop.toml. Prints a reStructuredText list-table.
"""

import csv
import sys
import tomllib

CORNERS = ("tt", "slow", "fast")
CONFIGURATIONS = ("signoff/zinchop.limits.toml", "signoff/zinchop.toml", "signoff/int1.limits.toml")

# What each bench's figures come from. In signoff/zinchop.toml the first integrator is always
# its extraction and every other block its schematic, which values.csv calls "schematic".
EXTRACTED = "transistors, first integrator extracted"
SOURCES = {
    "dc": EXTRACTED,
    "loop1": EXTRACTED,
    "noise1": EXTRACTED + ", static .noise estimate",
    "startup": EXTRACTED,
    "loop2": "transistors, schematic, OTA1 as behavioural sources",
    "model": "model, on block decks with the first integrator extracted",
    "fold": "model, on block decks with the first integrator extracted",
    "gen": "logic simulation (Icarus)",
    "flow": "routed layout (OpenROAD, OpenSTA)",
}
ROW_SOURCES = {"agree": "model replay against the transistors, first integrator extracted",
               "track_v2": "model replay against the transistors, first integrator extracted"}


def limits():
    """{row: (limit text, 'min' or 'max', stretch, bench)} in the order the files give them."""
    rows = {}
    for path in CONFIGURATIONS:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                kind = "min" if "min" in spec else "max"
                text = f"{'at least' if kind == 'min' else 'at most'} {spec[kind]:g} {spec.get('unit', '')}".strip()
                rows.setdefault(spec["name"], (text, kind, spec.get("stretch", False), spec["figure"].split(".")[0]))
    return rows


def read(paths):
    """{(row, corner): [(value, where, netlist)]} from every file."""
    found = {}
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise SystemExit(f"{path}: unexpected columns {reader.fieldnames}")
            for record in reader:
                try:
                    value = float(record["value"])
                except ValueError:
                    raise SystemExit(f"{path}: row {record['row']} has the value {record['value']!r}") from None
                corner = record["where"].split()[0]
                found.setdefault((record["row"], corner), []).append((value, record["where"], record["netlist"]))
    if not found:
        raise SystemExit("no figure in the given files")
    return found


def main(paths):
    rows, found = limits(), read(paths)
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - limit", "     - tt", "     - slow", "     - fast", "     - from"]
    for name, (text, kind, stretch, bench) in rows.items():
        cells = []
        for corner in CORNERS:
            values = found.get((name, corner))
            if not values:
                cells.append("")
                continue
            worst = (min if kind == "min" else max)(values)
            cells.append(f"{worst[0]:.4g}")
        if not any(cells):
            continue
        label = f"{name} (stretch)" if stretch else name
        lines += [f"   * - {label}", f"     - {text}"] + [f"     - {cell}" for cell in cells]
        source = ROW_SOURCES.get(name) or SOURCES.get(bench)
        if source is None:
            raise SystemExit(f"row {name}: no source known for bench {bench}")
        lines.append(f"     - {source}")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1:])
