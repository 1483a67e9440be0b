"""Write doc/transistor_spectrum.rst and its figure from the transistor spectrum runs (make spectrum).

Usage: python tools/transistor_spectrum.py [--min-periods N] [--phases N] FOLDER OUTPUT_RST OUTPUT_PNG
FOLDER holds, for each corner (tt, slow), the spectrum bench's signoff sim output folder CORNER/
and the params bench's params-CORNER/, and may hold commit.txt, written when the runs started.
"""

import argparse
import glob
import json
import math
import os
import re
import subprocess
import sys
import textwrap
from dataclasses import replace

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from zinchop import budget, dc_post, loop, spectrum  # noqa: E402
from zinchop.dc_post import read_setup  # noqa: E402
from zinchop.measure import MeasureError, logic_levels, read_table, sample  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

CORNERS = (
    ("tt", "tt, 1.2 V, 27 C"),
    ("slow", "ss, 1.08 V, 85 C, wcs passives"),
)
PHASES = 8
HARMONICS = range(2, 8)
LOG_TAIL_LINES = 15

CHOP_PHASES = ("v(xdut.cha)", "v(xdut.chb)", "v(xdut.chc)")
COLUMNS = ("time", "v(dout)", "v(inp)", "v(inn)", "i(vsupply)") + CHOP_PHASES + (
    "v(xdut.v2p)", "v(xdut.v2n)", "v(xdut.vx1p)", "v(xdut.vx1n)", "v(xdut.v1p)", "v(xdut.v1n)",
    "v(xdut.d1p)", "v(xdut.d1n)")
RECORD = ("periods", "tone_bin", "tone_fs", "tone_phase", "chop")

# Neighbours fitted beyond the highest harmonic we report. With the window as weight the fit
# couples harmonics up to six bins apart, and at bin 3 they sit three bins apart.
FIT_NEIGHBOURS = 3

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)
CPU = re.compile(r"^Total CPU time[^=\n]*= *([\d.]+)", re.M)
TEMPERATURE = re.compile(r"^Operating temperature = (\S+)", re.M)


class RunError(Exception):
    pass


# one transistor run

def run_folder(folder, bench):
    runs = sorted(glob.glob(os.path.join(folder, "spec", bench, "*", "")))
    if not runs:
        raise RunError(f"no {bench} run under {folder}")
    if len(runs) > 1:
        raise RunError(f"{len(runs)} {bench} runs under {folder}, expected one")
    return runs[0].rstrip(os.sep)


def log_tail(path, count=LOG_TAIL_LINES):
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().rstrip("\n").split("\n")
    except OSError as error:
        return [f"(no log: {error})"]
    return lines[-count:]


def simulator_times(text):
    """Wall time of the simulator, its analysis time and the rusage CPU time if printed, in s."""
    elapsed = ELAPSED.search(text)
    if not elapsed:
        raise RunError("run.log has no 'Total elapsed time', so ngspice did not finish")
    analysis, cpu = ANALYSIS.search(text), CPU.search(text)
    return {
        "elapsed_s": float(elapsed[1]),
        "analysis_s": float(analysis[1]) if analysis else math.nan,
        "cpu_s": float(cpu[1]) if cpu else math.nan,
    }


def read_record(run):
    """Setup, table and times of one finished run."""
    try:
        with open(os.path.join(run, "run.log"), errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise RunError(f"cannot read its log: {error}") from error
    times = simulator_times(text)
    temperature = TEMPERATURE.search(text)
    if not temperature:
        raise RunError("run.log has no 'Operating temperature'")
    setup = read_setup(os.path.join(run, "spectrum_setup.txt"))
    for name in RECORD:
        if name not in setup:
            raise MeasureError(f"spectrum_setup.txt has no {name}")
    setup["temp"] = float(temperature[1])
    table = read_table(os.path.join(run, "spectrum.dat"), COLUMNS)
    return setup, table, times


def counted_edges(setup):
    """Rising clock edges at the source that bound the counted periods."""
    first = int(round(setup["kcount"]))
    periods = int(round(setup["periods"]))
    return setup["tclk0"] + setup["tper"] * np.arange(first, first + periods + 1)


def decode(table, setup):
    """The counted bits. DOUT is valid from the falling edge for a whole period, so each rising
    edge sees the bit decided at the one before it."""
    edges = counted_edges(setup)
    return logic_levels(sample(table["time"], table["v(dout)"], edges[1:]), setup["vdd"]), edges


def differential(table, name):
    return table[f"v(xdut.{name}p)"] - table[f"v(xdut.{name}n)"]


def sine_fit(values, tone_bin):
    """Amplitude and phase (degrees, of a sine) of the tone on tone_bin of a coherent record."""
    angle = 2 * np.pi * tone_bin * np.arange(values.size) / values.size
    basis = np.column_stack([np.ones(values.size), np.sin(angle), np.cos(angle)])
    _, sine, cosine = np.linalg.lstsq(basis, values, rcond=None)[0]
    return float(math.hypot(sine, cosine)), math.degrees(math.atan2(cosine, sine))


def waveform_figures(table, setup, edges):
    """Peaks of the integrator states over the counted window, vx1 at the chopping instants and
    the tone at the pins."""
    time = table["time"]
    start, stop = edges[0], edges[-1]
    inside = (time >= start) & (time <= stop)
    figures = {f"{name}_peak_mv": float(np.max(np.abs(differential(table, name)[inside]))) * 1e3
               for name in ("v1", "v2")}

    instants = dc_post.chop_instants(time, [table[name] for name in CHOP_PHASES], setup["vdd"], start, stop)
    vx1_peak, vx1_chop = dc_post.virtual_ground_excursions(time, differential(table, "vx1"), instants, start, stop)
    figures["vx1_peak_mv"] = vx1_peak * 1e3
    figures["vx1_chop_rms_mv"] = vx1_chop * 1e3
    figures["chop_edges"] = instants.size

    pins = sample(time, table["v(inp)"] - table["v(inn)"], edges[:-1])
    amplitude, phase = sine_fit(pins, setup["tone_bin"])
    figures["input_dbfs"] = 20 * math.log10(amplitude / loop.FULL_SCALE)
    figures["input_phase_deg"] = phase
    return figures


# spectrum

def harmonic_fit(bits, tone_bin, highest):
    """DC and the amplitudes of harmonics 1 to highest by least squares with the window as weight,
    and the record less its DC and fitted tone.

    With a tone this low the window's bin groups of neighbouring harmonics overlap, so they are
    fitted together instead of summed over bins.
    """
    bits = np.asarray(bits, dtype=float)
    size = bits.size
    if highest * tone_bin >= size / 2:
        raise ValueError(f"harmonic {highest} of bin {tone_bin} lies above Nyquist for {size} samples")
    index = np.arange(size)
    columns = [np.ones(size)]
    for order in range(1, highest + 1):
        angle = 2 * np.pi * order * tone_bin * index / size
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    window = spectrum.blackman_harris(size)
    solution = np.linalg.lstsq(basis * window[:, None], bits * window, rcond=None)[0]
    amplitudes = np.concatenate([[abs(solution[0])], np.hypot(solution[1::2], solution[2::2])])
    return amplitudes, bits - basis[:, :3] @ solution[:3]


def spectral_figures(bits, tone_bin, fs=loop.SAMPLE_RATE):
    """SNDR by zinchop.spectrum, SNDR with the tone fitted out, and the harmonics in the band."""
    size = len(bits)
    tone = tone_bin * fs / size
    figure, parts = spectrum.sndr_db(bits, fs, tone)
    in_band = [order for order in range(2, size) if order * tone <= spectrum.BAND[1]]
    highest = min(max(max(HARMONICS), in_band[-1] if in_band else 1) + FIT_NEIGHBOURS,
                  int((size / 2 - 1) // tone_bin))
    amplitudes, residual = harmonic_fit(bits, tone_bin, highest)
    freq, power = spectrum.spectrum(residual, fs)
    error_dbfs = spectrum.inband_dbfs(freq, power)
    signal_dbfs = 20 * math.log10(amplitudes[1])
    harmonics = {order: 20 * math.log10(amplitudes[order] / amplitudes[1])
                 for order in HARMONICS if order in in_band}
    if not harmonics:
        raise ValueError(f"no harmonic of {tone:.6g} Hz from 2 to {max(HARMONICS)} lies in the band")
    return {
        "tone_hz": tone,
        "sndr_db": figure,
        "signal_dbfs": parts["signal_dbfs"],
        "inband_error_dbfs": parts["noise_dbfs"],
        "sndr_fit_db": signal_dbfs - error_dbfs,
        "fit_error_dbfs": error_dbfs,
        "harmonics_dbc": harmonics,
        "thd_dbc": 10 * math.log10(sum(10 ** (level / 10) for level in harmonics.values())),
    }


# the model

def shifted_tone(amplitude_fs, frequency, phase_deg, delay):
    """A sine of the given level whose phase is phase_deg at t = delay."""
    peak = amplitude_fs * loop.FULL_SCALE
    phase = math.radians(phase_deg) - 2 * math.pi * frequency * delay
    return lambda t: peak * np.sin(2 * np.pi * frequency * t + phase)


def model_runs(values, setup, phases=PHASES, spectra=True):
    """The quiet model on the transistor run's record at evenly spread tone phases.

    The model warms up for as many periods as the deck, with the tone already on, and is counted
    from the same edge. Returns one dict per phase, with the bits.
    """
    periods = int(round(setup["periods"]))
    warm_up = int(round(setup["kcount"]))
    tone = setup["tone_bin"] / (periods * loop.PERIOD)
    model = loop.Loop(values, replace(budget.QUIET, seed=1))
    runs = []
    for step in range(phases):
        phase = setup["tone_phase"] + 360 * step / phases
        result = model.run(warm_up + periods, shifted_tone(setup["tone_fs"], tone, phase, warm_up * loop.PERIOD))
        counted = slice(warm_up, warm_up + periods)
        run = {
            "phase_deg": phase,
            "bits": result.bits[counted],
            "v1_peak_mv": float(np.max(np.abs(result.v1[counted]))) * 1e3,
            "v2_peak_mv": float(np.max(np.abs(result.v2[counted]))) * 1e3,
            "clipped_edges": result.clipped,
        }
        if spectra:
            run |= spectral_figures(run["bits"], setup["tone_bin"])
        runs.append(run)
    return runs, model.notes


def model_summary(runs):
    """Lowest, mean and highest of each model figure over the phases; harmonics as power means."""
    summary = {}
    for name in ("sndr_db", "sndr_fit_db", "signal_dbfs", "inband_error_dbfs", "v1_peak_mv", "v2_peak_mv",
                 "clipped_edges"):
        if name in runs[0]:
            values = np.array([run[name] for run in runs], dtype=float)
            summary[name] = (float(values.min()), float(values.mean()), float(values.max()))
    if "harmonics_dbc" in runs[0]:
        for order in runs[0]["harmonics_dbc"]:
            levels = np.array([run["harmonics_dbc"][order] for run in runs])
            summary[f"hd{order}_dbc"] = (float(levels.min()), 10 * math.log10(np.mean(10 ** (levels / 10))),
                                         float(levels.max()))
        totals = np.array([run["thd_dbc"] for run in runs])
        summary["thd_dbc"] = (float(totals.min()), 10 * math.log10(np.mean(10 ** (totals / 10))),
                              float(totals.max()))
    return summary


def read_params(folder):
    path = os.path.join(run_folder(folder, "params"), "params.json")
    try:
        with open(path) as handle:
            return json.load(handle), path
    except (OSError, ValueError) as error:
        raise RunError(f"cannot read {path}: {error}") from error


# one corner

def corner_report(folder, corner, phases, min_periods):
    """Everything the page says about one corner; failures are recorded, never raised."""
    report = {"corner": corner, "failures": []}
    run_path = os.path.join(folder, corner)
    setup = None
    try:
        run = run_folder(run_path, "spectrum")
        report["run"] = run
        try:
            setup, table, times = read_record(run)
            periods = int(round(setup["periods"]))
            if periods < min_periods:
                raise MeasureError(f"the record holds {periods} periods, fewer than {min_periods}")
            bits, edges = decode(table, setup)
            report["setup"], report["times"] = setup, times
            report["bits"] = bits
            report["transistors"] = waveform_figures(table, setup, edges)
            if bits.size >= spectrum.MIN_SAMPLES:
                report["transistors"] |= spectral_figures(bits, setup["tone_bin"])
        except (RunError, MeasureError, ValueError) as error:
            report["failures"].append(("transistors", f"{error}", log_tail(os.path.join(run, "run.log"))))
            setup = None
    except RunError as error:
        report["failures"].append(("transistors", f"{error}", []))

    try:
        values, params_path = read_params(os.path.join(folder, f"params-{corner}"))
        report["params"] = params_path
        if setup is None:
            raise RunError("no transistor record to take the tone and record length from")
        if abs(values["vdd"] - setup["vdd"]) > 1e-6 or abs(values["temp"] - setup["temp"]) > 1e-6:
            raise RunError(f"block parameters at {values['vdd']:g} V, {values['temp']:g} C, transistor run "
                           f"at {setup['vdd']:g} V, {setup['temp']:g} C")
        runs, notes = model_runs(values, setup, phases, report["bits"].size >= spectrum.MIN_SAMPLES)
        report["model_runs"], report["model_notes"] = runs, notes
        report["model"] = model_summary(runs)
    except (RunError, loop.ModelError, ValueError, KeyError) as error:
        report["failures"].append(("model", f"{error}", []))
    return report


# the page

def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def commit_now():
    changed = git("status", "--porcelain", "--untracked-files=no")
    return git("rev-parse", "--short", "HEAD") + (" with uncommitted changes" if changed else "")


def commit_of_runs(folder):
    path = os.path.join(folder, "commit.txt")
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        text = handle.read().strip()
    return text.replace("-dirty", " with uncommitted changes") or None


def relative(path):
    path, root = os.path.abspath(path), os.path.abspath(ROOT)
    return os.path.relpath(path, root) if path.startswith(root + os.sep) else path


def cell(value, digits=1):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return ""
    return f"{value:.{digits}f}"


ROWS = (
    ("sndr_db", "SNDR, zinchop.spectrum (dB)", 1),
    ("sndr_fit_db", "SNDR, tone fitted out (dB)", 1),
    ("signal_dbfs", "signal (dBFS)", 2),
    ("inband_error_dbfs", "in-band error, zinchop.spectrum (dBFS)", 1),
    ("thd_dbc", "THD, HD2 to HD7 in band (dBc)", 1),
    ("v1_peak_mv", "peak of abs(v1p - v1n) (mV)", 0),
    ("v2_peak_mv", "peak of abs(v2p - v2n) (mV)", 0),
    ("vx1_peak_mv", "peak of abs(vx1p - vx1n) (mV)", 1),
    ("vx1_chop_rms_mv", "vx1p - vx1n at the chopping instants, rms (mV)", 2),
    ("clipped_edges", "clipped clock edges", 0),
)


def table_rows(report):
    transistors = report.get("transistors", {})
    model = report.get("model", {})
    harmonics = transistors.get("harmonics_dbc", {})
    rows = []
    names = list(ROWS)
    names[4:4] = [(f"hd{order}_dbc", f"HD{order} (dBc)", 1) for order in HARMONICS]
    for key, label, digits in names:
        value = harmonics.get(int(key[2:-4])) if key.startswith("hd") else transistors.get(key)
        spread = model.get(key, (None, None, None))
        if value is None and spread[1] is None:
            continue
        rows.append((label, cell(value, digits), *(cell(item, digits) for item in spread)))
    return rows


def verdict(report):
    transistors, model = report.get("transistors", {}), report.get("model", {})
    if "sndr_db" not in transistors or "sndr_db" not in model:
        return None
    value, (low, mean, high) = transistors["sndr_db"], model["sndr_db"]
    if value < low:
        where = f"{low - value:.1f} dB below the model's lowest phase"
    elif value > high:
        where = f"{value - high:.1f} dB above the model's highest phase"
    else:
        where = "inside the model's spread over the phases"
    return f"The transistor SNDR of {value:.1f} dB lies {where} (mean {mean:.1f} dB)."


def corner_section(report, title):
    lines = [title, "-" * len(title), ""]
    setup, times = report.get("setup"), report.get("times")
    if "run" in report:
        lines += [f"Transistor run: ``{relative(report['run'])}``.", ""]
    if "params" in report:
        lines += [f"Block parameters of the model: ``{relative(report['params'])}``.", ""]
    if setup:
        tone = setup["tone_bin"] / (setup["periods"] * setup["tper"])
        lines += [f"The record holds {setup['periods']:.0f} counted periods after {setup['kcount']:.0f} of warm-up, "
                  f"with the tone on bin {setup['tone_bin']:.0f} ({tone / 1e3:.1f} kHz) at "
                  f"{20 * math.log10(setup['tone_fs']):.1f} dBFS and {setup['tone_phase']:g} degrees at the "
                  f"first counted edge, choppers {'running' if setup['chop'] else 'held off (CHOP_EN low)'}.", ""]
        if not setup["chop"]:
            lines += ["The model always chops, so beside this run it shows the chopped loop.", ""]
        transistors = report.get("transistors", {})
        if "input_dbfs" in transistors:
            lines += [f"At the pins the tone reads {transistors['input_dbfs']:.2f} dBFS and "
                      f"{transistors['input_phase_deg']:.1f} degrees at the counted edges, and "
                      f"{transistors['chop_edges']} chopping edges fall in the counted window.", ""]
        if report.get("bits") is not None and report["bits"].size < spectrum.MIN_SAMPLES:
            lines += [f"The record is shorter than the {spectrum.MIN_SAMPLES} samples that zinchop.spectrum "
                      "needs, so no spectral figure is given for it.", ""]
    if times:
        cpu = f", and rusage gives {times['cpu_s']:.0f} s of CPU" if not math.isnan(times["cpu_s"]) else \
            ", and the log holds no rusage CPU figure"
        lines += [f"ngspice's own timer gives {times['elapsed_s']:.0f} s of simulator wall time "
                  f"({times['elapsed_s'] / 60:.1f} minutes), {times['analysis_s']:.0f} s of it "
                  f"in the transient analysis{cpu}.", ""]

    rows = table_rows(report)
    if rows:
        lines += [".. list-table::", "   :header-rows: 1", "",
                  "   * - figure", "     - transistors", "     - model, lowest", "     - model, mean",
                  "     - model, highest"]
        for row in rows:
            lines += [f"   * - {row[0]}"] + [f"     - {item}" for item in row[1:]]
        lines.append("")
    runs = report.get("model_runs")
    if runs and "sndr_db" in runs[0]:
        listed = ", ".join(f"{run['sndr_db']:.1f} dB at {run['phase_deg']:g}" for run in runs)
        lines += [f"The model's SNDR by tone phase in degrees: {listed}.", ""]
    sentence = verdict(report)
    if sentence:
        lines += [sentence, ""]
    for part, error, tail in report["failures"]:
        name = "The transistor run" if part == "transistors" else "The model"
        lines += [f"{name} failed: {error}.", ""]
        if tail:
            lines += ["The last lines of its log::", ""] + [f"   {line}" for line in tail] + [""]
    return lines


def page(folder, reports, command, image, circuit=None):
    started = commit_of_runs(folder)
    lines = [
        "Transistor spectrum",
        "===================",
        "",
        f"Generated by tools/transistor_spectrum.py from ``{command}``, reading the runs in",
        f"``{relative(os.path.abspath(folder))}``, at commit {commit_now()}. "
        + (f"The runs were started at commit {started}." if started else
           "The commit at which the runs were started was not recorded."),
        "",
    ]
    if circuit:
        lines += textwrap.wrap(circuit, 95) + [""]
    lines += [
        "The whole modulator runs in transistors (tb/spectrum.sp, the first integrator as its",
        "extraction, every other block as its schematic) with a sine at the input, and its bits are",
        "read at each rising clock edge of the counted window. ngspice's devices make no noise in a",
        "transient run, so the transistor SNDR is quantization plus distortion. Beside it the model",
        "runs the same record, tone level and warm-up at evenly spread tone phases, on block",
        "parameters simulated at the same corner, with every noise, offset and mismatch source off",
        "(zinchop.budget.QUIET). It keeps the OTAs' finite gain and bandwidth, the RC values,",
        "the gate charge that each chopping edge swaps and the clipping of the OTA outputs.",
        "",
        "The first SNDR row is the project's own measure, with a Blackman-Harris window and the",
        "tone summed over its group of nine bins. For a tone on bin 4 or below that group also holds",
        "HD2, so the second row fits DC, the tone and its harmonics by least squares with the window",
        "as weight, subtracts the DC and the tone, and counts everything else in the band as error.",
        "The harmonics come from the same fit, because below bin 7 the bin groups of neighbouring",
        "harmonics overlap.",
        "Peaks of the transistors are over every time point of the counted window, and those of",
        "the model at the clock edges.",
        "",
    ]
    for report, (corner, title) in zip(reports, CORNERS):
        lines += corner_section(report, title)
    lines += [f".. image:: {image}", ""]
    return "\n".join(lines) + "\n"


def plot(reports, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(reports), 1, figsize=(6.4, 2.4 * len(reports)), sharex=True)
    for axis, report, (corner, title) in zip(np.atleast_1d(axes), reports, CORNERS):
        axis.axvspan(*spectrum.BAND, color="0.92", zorder=0)
        runs = report.get("model_runs")
        drawn = False
        if runs and runs[0]["bits"].size >= spectrum.MIN_SAMPLES:
            powers = [spectrum.spectrum(run["bits"], loop.SAMPLE_RATE) for run in runs]
            freq, mean = powers[0][0], np.mean([power for _, power in powers], axis=0)
            axis.semilogx(freq[1:], 10 * np.log10(np.maximum(mean[1:], 1e-20)), color="0.6", linewidth=0.8,
                          label="model, mean of the phases")
            drawn = True
        bits = report.get("bits")
        if bits is not None and bits.size >= spectrum.MIN_SAMPLES and "sndr_db" in report.get("transistors", {}):
            freq, power = spectrum.spectrum(bits, loop.SAMPLE_RATE)
            axis.semilogx(freq[1:], 10 * np.log10(np.maximum(power[1:], 1e-20)), color="C0", linewidth=0.8,
                          label=f"transistors, SNDR {report['transistors']['sndr_db']:.1f} dB")
            drawn = True
        if not drawn:
            axis.text(0.5, 0.5, "no spectrum: " + (report["failures"][0][1] if report["failures"]
                                                    else "record too short"),
                      transform=axis.transAxes, ha="center", fontsize=7, wrap=True)
        axis.set_xscale("log")
        axis.set_xlim(3e4, loop.SAMPLE_RATE / 2)
        axis.set_ylim(-140, 0)
        axis.set_ylabel("dBFS per bin")
        axis.set_title(title, fontsize=9)
        if drawn:
            axis.legend(fontsize=7, loc="lower right")
        axis.grid(True, alpha=0.3)
    np.atleast_1d(axes)[-1].set_xlabel("frequency (Hz), band shaded")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder")
    parser.add_argument("rst")
    parser.add_argument("png")
    parser.add_argument("--phases", type=int, default=PHASES, help="tone phases of the model")
    parser.add_argument("--min-periods", type=int, default=spectrum.MIN_SAMPLES,
                        help="shortest record taken (a trial run only; below 4096 no spectrum is read)")
    parser.add_argument("--command", default="make spectrum-report", help="command named on the page")
    parser.add_argument("--circuit", help="a paragraph on the circuit the runs were made on, where it is not the one at the page's commit")
    arguments = parser.parse_args(argv)
    if arguments.phases < 1:
        parser.error("--phases must be at least 1")

    reports = [corner_report(arguments.folder, corner, arguments.phases, arguments.min_periods)
               for corner, _ in CORNERS]
    with open(arguments.rst, "w") as handle:
        handle.write(page(arguments.folder, reports, arguments.command,
                          os.path.relpath(arguments.png, os.path.dirname(os.path.abspath(arguments.rst))),
                          arguments.circuit))
    plot(reports, arguments.png)

    failed = 0
    for report in reports:
        for part, error, _ in report["failures"]:
            print(f"{report['corner']} {part} failed: {error}", file=sys.stderr)
            failed += 1
        for name, value in report.get("times", {}).items():
            print(f"{report['corner']} ngspice_{name} = {value:.6g}")
        for name, value in report.get("transistors", {}).items():
            if name == "harmonics_dbc":
                for order, level in value.items():
                    print(f"{report['corner']} hd{order}_dbc = {level:.6g}")
            else:
                print(f"{report['corner']} {name} = {value:.6g}")
        for name, (low, mean, high) in report.get("model", {}).items():
            print(f"{report['corner']} model_{name} = {mean:.6g}  ({low:.6g} to {high:.6g})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
