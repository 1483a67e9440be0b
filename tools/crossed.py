"""Run each block's shortest bench at the crossings of the specification's ranges, and record them."""

import argparse
import glob
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CONFIG = "tb/crossed.toml"
OUT = "build/crossed"
DOC = "doc/crossed_corners.rst"

# name, corner, --at settings, benches, description
# Every crossing sets the supply and temperature, because a row's own sweep would otherwise stand.
ALL = ["dc", "loop1", "loop2", "noise1", "startup", "comparator"]
# loop1 sweeps 0.125, 0.175 and 0.225 V itself, and loop2 and the comparator never see the input.
# The slow corner runs at 0.225 V already, and the low end matters most at ff, where the input
# pair has the least source-drain voltage.
INPUT = ["dc", "startup"]
CROSSINGS = [
    ("ss_1v08_85c", "slow", ["vdd=1.08", "temp=85"], ALL, "ss, wcs passives, 1.08 V, 85 C"),
    ("ff_1v08_85c", "fast", ["vdd=1.08", "temp=85"], ALL, "ff, bcs passives, 1.08 V, 85 C"),
    ("ff_1v32_m40c", "fast", ["vdd=1.32", "temp=-40"], ALL, "ff, bcs passives, 1.32 V, -40 C"),
    ("ss_bcs", "slow_bcs", ["vdd=1.08", "temp=-40"], ALL, "ss with bcs resistors and capacitors, 1.08 V, -40 C"),
    ("ff_wcs", "fast_wcs", ["vdd=1.32", "temp=85"], ALL, "ff with wcs resistors and capacitors, 1.32 V, 85 C"),
    ("cm_low_tt", "tt", ["vdd=1.2", "temp=27", "vicm=0.125"], INPUT, "tt, 1.2 V, 27 C, input common mode 0.125 V"),
    ("cm_high_tt", "tt", ["vdd=1.2", "temp=27", "vicm=0.225"], INPUT, "tt, 1.2 V, 27 C, input common mode 0.225 V"),
    ("cm_low_slow", "slow", ["vdd=1.08", "temp=-40", "vicm=0.125"], INPUT,
     "ss, wcs passives, 1.08 V, -40 C, input common mode 0.125 V"),
    ("cm_low_fast", "fast", ["vdd=1.32", "temp=85", "vicm=0.125"], INPUT,
     "ff, bcs passives, 1.32 V, 85 C, input common mode 0.125 V"),
]

# the specification's limits, as (figure, sense, limit)
LIMITS = {
    "dc": [("density_err_fs", "max", 0.03)],
    "loop1": [("pm_deg", "min", 55.0), ("cm_pm_deg", "min", 45.0)],
    "loop2": [("pm_deg", "min", 55.0), ("cm_pm_deg", "min", 45.0)],
    "noise1": [("vn_1mhz_nv", "max", 20.0)],
    "startup": [("settle_us", "max", 2.0)],
    "comparator": [("t_resolve_ns", "max", 1.5), ("latch_hold_failures", "max", 0.0),
                   ("q_sign_ok", "min", 1.0)],
}

# runs each bench must leave in one crossing
EXPECTED_RUNS = {"dc": 3, "startup": 2}

FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")
EXIT = re.compile(r"^crossed: signoff sim exit code (-?\d+)$", re.M)


def figures_of(text):
    """Every value printed as 'name = value', as {name: [text of each value]}."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match["name"], []).append(match["value"])
    return found


def judge(value_texts, sense, limit):
    """(worst value or None, passed, note) for every value printed under one figure."""
    if not value_texts:
        return None, False, "not printed"
    values = []
    for text in value_texts:
        try:
            value = float(text)
        except ValueError:
            return None, False, f"unreadable value {text!r}"
        if math.isnan(value):
            return None, False, "not a number"
        values.append(value)
    worst = max(values) if sense == "max" else min(values)
    passed = worst <= limit if sense == "max" else worst >= limit
    return worst, passed, ""


def read_run(folder):
    """Text of a run's logs: the deck's run.log and, where the bench has one, its post.log."""
    texts = []
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            with open(path, errors="replace") as handle:
                texts.append(handle.read())
    return "\n".join(texts)


def judge_bench(bench, runs, expected=1):
    """Rows of (run, figure, value, limit text, passed, note) for {run name: log text}."""
    rows = []
    if len(runs) < expected:
        rows.append(("", "runs", None, f">= {expected}", False, f"{len(runs)} run folders found"))
    for run, text in sorted(runs.items()):
        printed = figures_of(text)
        for figure, sense, limit in LIMITS[bench]:
            value, passed, note = judge(printed.get(figure, []), sense, limit)
            bound = f"<= {limit:g}" if sense == "max" else f">= {limit:g}"
            rows.append((run, figure, value, bound, passed, note))
    return rows


def collect(out, crossing, bench):
    runs = {}
    for folder in sorted(glob.glob(os.path.join(out, crossing, "spec", bench, "*"))):
        if os.path.isdir(folder):
            runs[os.path.basename(folder)] = read_run(folder)
    return runs


def simulate(config, out, jobs, crossing):
    name, corner, settings, benches, _ = crossing
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--samples", "0",
               "-j", str(jobs), "--out", os.path.join(out, name)]
    for setting in settings:
        command += ["--at", setting]
    log = os.path.join(out, f"{name}.log")
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
        handle.write(f"crossed: signoff sim exit code {done.returncode}\n")
    return name, done.returncode


ROW = re.compile(r"^row (?P<name>\w+), (?P<verdict>met|missed|not measured)\b", re.M)
PENDING = "signoff/pending"


def pending_rows(path=PENDING):
    """Names of the rows of the whole-modulator configuration that signoff/pending lists."""
    names = set()
    with open(path) as handle:
        for line in handle:
            key = line.split(maxsplit=1)[0] if line.strip() else ""
            if key.startswith("zinchop:spec:"):
                names.add(key.split(":", 2)[2])
    return names


def exit_row(log_text, pending=frozenset()):
    """A run that signoff voided (an ngspice error, a failed post) shows only in its exit code.

    signoff sim also exits with 1 when a row that signoff/pending lists as not built yet gave no
    value, so a non-zero code passes only when every row it printed was met or is such a row.
    """
    found = EXIT.findall(log_text)
    if not found:
        return ("signoff", "-", "exit code", None, "= 0", False, "no exit code recorded")
    code = int(found[-1])
    if code == 0:
        return ("signoff", "-", "exit code", 0.0, "= 0", True, "")
    verdicts = ROW.findall(log_text)
    unexplained = [name for name, verdict in verdicts
                   if verdict != "met" and not (verdict == "not measured" and name in pending)]
    explained = code == 1 and verdicts and not unexplained
    note = "only rows listed in signoff/pending gave no value" if explained else \
        "rows not met: " + ", ".join(unexplained) if unexplained else ""
    return ("signoff", "-", "exit code", float(code), "= 0", bool(explained), note)


def results(out, crossings):
    """{crossing name: rows} over every bench of every crossing."""
    table = {}
    pending = pending_rows()
    for name, _, _, benches, _ in crossings:
        rows = []
        for bench in benches:
            runs = collect(out, name, bench)
            rows += [(bench, *row) for row in judge_bench(bench, runs, EXPECTED_RUNS.get(bench, 1))]
        log = os.path.join(out, f"{name}.log")
        log_text = open(log, errors="replace").read() if os.path.exists(log) else ""
        table[name] = rows + [exit_row(log_text, pending)]
    return table


def show(value):
    return "none" if value is None else f"{value:.4g}"


def write_doc(path, crossings, table, revision, left_out=(), config=CONFIG):
    lines = [
        ".. This file is generated by tools/crossed.py, run as 'make crossed'. Do not edit it.",
        "",
        "Crossed corners",
        "===============",
        "",
        "These runs hold each block's shortest bench to the specification's limits where the",
        "supply, temperature, passive and input common-mode ranges cross in ways that no sign-off",
        "corner names. They run outside CI, from the configuration",
        f"{config}, on the netlists of the sign-off configuration that it includes (the first",
        "integrator from its merged extraction, every other block its schematic). Each table lists",
        "every figure, so a failure stays on record with the runs that pass. The report was written",
        f"at revision {revision} of the project.",
        "",
        "A figure that a run did not print, or that cannot be read, counts as a failure.",
        "",
    ]
    failed = sum(1 for rows in table.values() for row in rows if not row[5])
    lines += [f"Failures over all crossings: {failed}.", ""]
    if left_out:
        lines += ["This pass left out some runs, which are neither passed nor failed here:",
                  ", ".join(f"{bench} at {name}" for name, bench in left_out) + ".", ""]
    for name, corner, settings, _, description in crossings:
        title = f"{name}: {description}"
        at = " ".join(f"--at {setting}" for setting in settings)
        lines += [title, "-" * len(title), "",
                  f"Corner {corner}{', ' + at if at else ''}.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - bench", "     - run", "     - figure", "     - value", "     - limit",
                  "     - result"]
        for bench, run, figure, value, bound, passed, note in table[name]:
            verdict = "pass" if passed else "FAIL" + (f" ({note})" if note else "")
            lines += [f"   * - {bench}", f"     - {run or '-'}", f"     - {figure}",
                      f"     - {show(value)}", f"     - {bound}", f"     - {verdict}"]
        lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return failed


def revision():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    except OSError:
        return "unknown"
    return done.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=8, help="cores in all")
    parser.add_argument("--per-run", type=int, default=2, help="cores for each signoff sim")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--only", nargs="*", help="these crossings")
    parser.add_argument("--benches", nargs="*", help="these benches")
    parser.add_argument("--report-only", action="store_true", help="read the logs of an earlier run")
    options = parser.parse_args(argv)

    crossings = []
    for name, corner, settings, benches, description in CROSSINGS:
        benches = [bench for bench in benches if not options.benches or bench in options.benches]
        if benches and (not options.only or name in options.only):
            crossings.append((name, corner, settings, benches, description))
    if not crossings:
        print("crossed: no crossing selected", file=sys.stderr)
        return 2
    if not options.report_only:
        os.makedirs(options.out, exist_ok=True)
        workers = max(1, options.jobs // options.per_run)
        with ThreadPoolExecutor(workers) as pool:
            for name, code in pool.map(lambda crossing: simulate(options.config, options.out,
                                                                  options.per_run, crossing), crossings):
                print(f"crossed: {name} finished with exit code {code}")

    table = results(options.out, crossings)
    chosen = {(name, bench) for name, _, _, benches, _ in crossings for bench in benches}
    left_out = [(name, bench) for name, _, _, benches, _ in CROSSINGS for bench in benches
                if (name, bench) not in chosen]
    failed = write_doc(options.doc, crossings, table, revision(), left_out, options.config)
    for name, rows in table.items():
        for bench, run, figure, value, bound, passed, note in rows:
            if not passed:
                print(f"crossed: FAIL {name} {bench} {run} {figure} = {show(value)} ({bound}) {note}".rstrip())
    for name, bench in left_out:
        print(f"crossed: not run {name} {bench}")
    print(f"crossed: {failed} failures, written to {options.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
