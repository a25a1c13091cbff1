#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import re
import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import post  # noqa: E402
from measure import (  # noqa: E402
    FULL_SCALE_V,
    conversions,
    harmonic_bin,
    require,
    settle_error,
    spectrum,
    thd_dbc,
)
from noise_estimate import CF_UNITS, CS_UNITS, LEAKAGE, EstimateError, power, terms  # noqa: E402
from ota_loop import BenchError, loop_gain, margin  # noqa: E402
from waveform import WaveError, crossings, read_table, signal  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "caesura.limits.toml"
SIZE_IN = (6.0, 4.0)
DPI = 100
MAX_BYTES = 100_000
FLOOR_DBC = -160.0
HARMONICS = (2, 3, 4, 5)
OFFSET_FIGURES = [
    ("offset_x8_mv", "x8, 2 MS/s"),
    ("offset_x2_mv", "x2, 2 MS/s"),
    ("offset_x8_slow_mv", "x8, 200 kS/s"),
    ("offset_x2_slow_mv", "x2, 200 kS/s"),
]

plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "axes.grid": True, "grid.alpha": 0.3,
                     "legend.fontsize": 7, "legend.framealpha": 0.9})


class PlotError(Exception):
    pass


# run folders and their logs

def corner_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder (run the {bench} bench at {corner})")
    return folder


def variants(run, bench, corner, key):
    """Folders of one bench and corner that differ in `key` (vicm, sample), by its value."""
    base = Path(run) / "spec" / bench
    pattern = re.compile(rf"{re.escape(corner)}_{key}_(\S+)")
    found = {}
    if base.is_dir():
        for folder in sorted(base.iterdir()):
            match = pattern.fullmatch(folder.name)
            if match and folder.is_dir():
                found[match[1]] = folder
    if not found:
        raise PlotError(f"{base}: no {bench} run at {corner} with a {key}")
    return found


def conditions(deck):
    """Supply, digital supply and temperature of a run, from the header of its deck."""
    if not deck.is_file():
        raise PlotError(f"{deck}: no such deck")
    text = deck.read_text(errors="replace")
    found = {}
    for name, pattern in (("temp", r"^\.temp\s+(\S+)"), ("vdd", r"^\.param\s+vdd\s*=\s*(\S+)"),
                          ("vddd", r"^\.param\s+vddd\s*=\s*(\S+)")):
        match = re.search(pattern, text, re.M | re.I)
        if not match:
            raise PlotError(f"{deck}: no {name} in its header")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise PlotError(f"{deck}: {name} reads {match[1]!r}") from None
    return found


def describe(corner, where, name, extra=""):
    return f"{corner}{extra}, {where['vdd']:g} V, {where['temp']:g} C, {name}"


def labelled(log, name):
    """Every 'name = value  # label' line of a log, as {label: value}."""
    if not log.is_file():
        raise PlotError(f"{log}: no such log")
    found = {}
    for value, label in re.findall(rf"(?m)^{re.escape(name)} = (\S+)(?:\s+#\s*(.*?))?\s*$",
                                   log.read_text(errors="replace")):
        try:
            found[label] = float(value)
        except ValueError:
            raise PlotError(f"{log}: {name} reads {value!r}") from None
    if not found:
        raise PlotError(f"{log}: no {name} printed")
    return found


def printed(log, name):
    """The one value of `name` that a log prints."""
    values = labelled(log, name)
    if len(values) != 1:
        raise PlotError(f"{log}: {name} printed {len(values)} times")
    return next(iter(values.values()))


def agree(computed, logged, what, relative=1e-4, absolute=1e-12):
    """Fail unless a figure recomputed here is the one the run printed."""
    if abs(computed - logged) > relative * abs(logged) + absolute:
        raise PlotError(f"{what}: {computed:.6g} here, {logged:.6g} in the run's log")


def post_arguments(folder, where):
    """The arguments with which the run post-processed this folder, at the supplies of its deck."""
    command = folder / "post.log.cmd"
    if not command.is_file():
        raise PlotError(f"{command}: no such file")
    match = re.search(r"tools/post\.py\s+([^'\"]*)", command.read_text())
    if not match:
        raise PlotError(f"{command}: no post.py command")
    try:
        supplies = ["--vddd", str(where["vddd"]), "--vdd", str(where["vdd"])]
        return post.arguments().parse_args(shlex.split(match[1]) + supplies + ["--dir", str(folder)])
    except SystemExit:
        raise PlotError(f"{command}: post.py arguments {match[1].strip()!r} do not parse") from None


def limit(name):
    """The bound of a row of the specification."""
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    for row in rows:
        if row.get("name") == name:
            return row.get("max", row.get("min"))
    raise PlotError(f"{LIMITS.name} has no row {name}")


def differential(table):
    return signal(table, "v(outp)") - signal(table, "v(outn)")


def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, **options)


# settling step

def plot_settle(run, corner, name):
    folder = corner_folder(run, "settle", corner)
    where = conditions(folder / "run.sp")
    vddd = where["vddd"]

    # recompute the figure that the run printed
    normal_table = read_table(folder / "settle_x8.dat")
    long_table = read_table(folder / "settle_x8_long.dat")
    normal = require(conversions(normal_table, vddd), 2, "settle_x8.dat")
    long_phase = require(conversions(long_table, vddd), 2, "settle_x8_long.dat")
    error = settle_error(normal, long_phase)
    agree(error, printed(folder / "post.log", "error_x8_pct_fs"), "x8 settling error")
    judged, final = normal[-1], long_phase[-1].vout
    print(f"plots:   read {judged.vout:+.6f} V against {final:+.6f} V, {error:.3g} % FS")

    # show the period before the step up to just past the read
    period = judged.sample_time - normal[-2].sample_time
    start, stop = judged.sample_time - 1.5 * period, judged.read_time + 0.2 * period
    figure, (top, bottom) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for table, style, label in ((long_table, "--", "tenfold amplify phase"), (normal_table, "-", "normal amplify phase")):
        time = signal(table, "time")
        keep = (time >= start) & (time <= stop)
        top.plot(1e6 * time[keep], differential(table)[keep], style, linewidth=1, label=label)
    top.axhline(final, color="grey", linewidth=0.6)
    top.plot(1e6 * judged.read_time, judged.vout, "o", color="black", markersize=4, label="converter read")
    top.set_ylabel("outp - outn (V)")
    top.legend(loc="lower left")

    # Compare with the long record aligned at the reads, not with its final value, because
    # the converter's strobe kicks the output by about 0.01 % FS just as it reads.
    time = signal(normal_table, "time")
    keep = (time >= judged.sample_time) & (time <= judged.read_time)
    shift = long_phase[-1].read_time - judged.read_time
    settled = np.interp(time[keep] + shift, signal(long_table, "time"), differential(long_table))
    deviation = 100.0 * np.abs(differential(normal_table)[keep] - settled) / FULL_SCALE_V
    bottom.semilogy(1e6 * time[keep], np.maximum(deviation, 1e-7), linewidth=1, label="against the long record")
    bottom.axhline(limit("settling_x8"), color="red", linewidth=0.8, linestyle=":", label="limit")
    bottom.plot(1e6 * judged.read_time, max(error, 1e-7), "o", color="black", markersize=4)
    bottom.set_ylim(1e-7, 100)
    bottom.set_ylabel("error (% FS)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower left")
    top.set_title(f"x8 step, -0.95 to +0.95 FS, simulated at {describe(corner, where, name)}\n"
                  f"settling error at the read {error:.2g} % FS")
    figure.tight_layout()
    return figure


# differential loop gain

def plot_loop(run, corner, name):
    folder = corner_folder(run, "ota_loop", corner)
    where = conditions(folder / "header.spice")
    margins = labelled(folder / "command.log", "pm_deg")

    figure, (top, bottom) = new_figure(2, 1, sharex=True)
    for tag, range_name in (("fast_x8_p2", "x8"), ("fast_x2_p2", "x2")):
        frequency, gain, _ = loop_gain(folder, tag, "differential")
        phase_margin, crossing = margin(frequency, gain)
        if phase_margin is None:
            raise PlotError(f"{tag}: {crossing}")
        label = f"{tag.replace('_', ' ')} differential"
        if label not in margins:
            raise PlotError(f"{folder / 'command.log'}: no pm_deg for {label}")
        agree(phase_margin, margins[label], f"{label} phase margin", relative=0, absolute=0.006)
        print(f"plots:   {range_name}: {phase_margin:.2f} deg at {crossing / 1e6:.2f} MHz")
        text = f"{range_name}, {phase_margin:.1f} deg at {crossing / 1e6:.1f} MHz"
        lines = top.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=1, label=text)
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), linewidth=1, color=lines[0].get_color())
        bottom.axvline(crossing, color=lines[0].get_color(), linewidth=0.6, linestyle=":")
    top.axhline(0, color="grey", linewidth=0.6)
    top.set_ylabel("|T| (dB)")
    top.legend(loc="lower left", title="phase margin")
    bottom.axhline(-180, color="grey", linewidth=0.6)
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title(f"Differential loop gain in p2, 2 MS/s bias\nsimulated at {describe(corner, where, name)}")
    figure.tight_layout()
    return figure


# noise density and shares

def read_density(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file (the noise bench writes it)")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 10:
        raise PlotError(f"{path}: {data.shape} values, expected rows of frequency and density")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: non-finite, negative or unordered values")
    return frequency, density


def plot_noise(run, corner, name):
    folder = corner_folder(run, "noise", corner)
    where = conditions(folder / "run.sp")
    frequency, density = read_density(folder / "noise_p2_density.txt")

    # Check the density against the p2 total that ngspice integrated. The 3 % allows for
    # trapezoids on 20 points a decade.
    total, sources = terms(folder / "noise_p2.txt")
    integrated = float(np.sqrt(np.trapezoid(density ** 2, frequency)))
    agree(integrated, total, "integrated p2 output noise", relative=0.03)
    leakage = power(sources, LEAKAGE.search)

    # read the shares that the estimate printed
    log = folder / "post.log"
    shares = [("kT/C", printed(log, "kt_c_uv")), ("amplifier, p2", printed(log, "amp_uv")),
              ("p1 on Cf", printed(log, "p1_uv"))]
    estimate = printed(log, "input_noise_uv")
    agree(float(np.sqrt(sum(value ** 2 for _, value in shares))), estimate, "sum of the noise shares", relative=1e-3)
    print(f"plots:   p2 output {total * 1e6:.1f} uV, estimate {estimate:.1f} uV")

    figure, (left, right) = new_figure(1, 2, gridspec_kw={"width_ratios": [2.2, 1]})
    left.loglog(frequency, 1e9 * density * CF_UNITS / CS_UNITS, linewidth=1)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("input-referred density (nV/rtHz)")
    left.set_title("amplifier in p2, output over Cs/Cf", fontsize=8)
    left.text(0.03, 0.03, f"includes leakage shot noise ({leakage * 1e6:.0f} uV at the\n"
              f"output), which the estimate leaves out", transform=left.transAxes, fontsize=7)

    names = [name for name, _ in shares] + ["estimate"]
    values = [value for _, value in shares] + [estimate]
    right.barh(names, values, color=["tab:blue"] * len(shares) + ["tab:grey"])
    right.axvline(limit("noise_x8"), color="red", linewidth=0.8, linestyle=":", label="limit")
    for row, value in enumerate(values):
        right.text(value, row, f" {value:.1f}", va="center", fontsize=7)
    right.set_xlim(0, 1.35 * max(values + [limit("noise_x8")]))
    right.invert_yaxis()
    right.set_xlabel("input-referred (uV rms)")
    right.legend(loc="lower right")
    figure.suptitle(f"Input-referred noise, x8, 2 MS/s, simulated at {describe(corner, where, name)}", fontsize=9)
    figure.tight_layout()
    return figure


# THD spectrum

def thd_spectrum(values, cycles, period):
    """Frequency, power in dBc and the folded bin of each harmonic of a coherent record."""
    power_per_bin = spectrum(values)
    dbc = 10.0 * np.log10(np.maximum(power_per_bin / power_per_bin[cycles], 10 ** (FLOOR_DBC / 10)))
    frequency = np.arange(power_per_bin.size) / (len(values) * period)
    bins = {order: harmonic_bin(order, cycles, len(values)) for order in HARMONICS}
    return frequency, dbc, bins


def thd_record(folder):
    where = conditions(folder / "run.sp")
    args = post_arguments(folder, where)
    samples = conversions(read_table(folder / "thd.dat"), where["vddd"])[args.warmup:]
    samples = require(samples, args.points, f"{folder.name} thd")[: args.points]
    values = [sample.vout for sample in samples]
    thd = thd_dbc(values, args.cycles)
    agree(thd, printed(folder / "post.log", "thd_dbc"), f"{folder.name} THD")
    period = float(np.median(np.diff([sample.sample_time for sample in samples])))
    return where, values, args.cycles, period, thd


def plot_thd(run, corner, name):
    records = {vicm: thd_record(folder) for vicm, folder in variants(run, "thd", corner, "vicm").items()}
    for vicm, record in records.items():
        print(f"plots:   vicm {vicm} V: {record[-1]:.2f} dBc")
    vicm = max(records, key=lambda key: records[key][-1])
    where, values, cycles, period, thd = records[vicm]
    frequency, dbc, bins = thd_spectrum(values, cycles, period)

    figure, axes = new_figure()
    axes.vlines(frequency[1:] / 1e3, FLOOR_DBC, dbc[1:], color="tab:blue", linewidth=1.2)
    axes.plot(frequency[cycles] / 1e3, dbc[cycles], "o", color="tab:blue", markersize=4)
    for order, index in bins.items():
        axes.plot(frequency[index] / 1e3, dbc[index], "o", color="tab:red", markersize=4)
        axes.annotate(f"H{order}", (frequency[index] / 1e3, dbc[index]), textcoords="offset points",
                      xytext=(0, 5), ha="center", fontsize=7, color="tab:red")
    axes.set_ylim(FLOOR_DBC, 10)
    axes.set_xlim(0, frequency[-1] / 1e3)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"Held output, x2, 1.8 Vpp, simulated at {describe(corner, where, name, f', vicm {vicm} V')}\n"
                   f"{len(values)} samples, {cycles} cycles, coherent, no window, THD {thd:.1f} dBc")
    figure.tight_layout()
    return figure


# offset histograms

def offset_samples(run, corner):
    folders = variants(run, "offset", corner, "sample")
    values = {name: [] for name, _ in OFFSET_FIGURES}
    for folder in folders.values():
        for name, _ in OFFSET_FIGURES:
            values[name].append(printed(folder / "post.log", name))
    if len(folders) < 2:
        raise PlotError(f"{len(folders)} offset sample, at least 2 needed for a spread")
    return values


def logged_sigma(run, row, corner):
    """The sigma that the run's values.csv holds for a row at this corner, or None."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        return None
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry.get("row") == row and entry.get("where", "").split(",")[0] == corner:
                try:
                    return float(entry["value"])
                except ValueError:
                    raise PlotError(f"{path}: {row} reads {entry['value']!r}") from None
    return None


def plot_offset(run, corner, name):
    values = offset_samples(run, corner)
    count = len(values[OFFSET_FIGURES[0][0]])
    where = conditions(next(iter(variants(run, "offset", corner, "sample").values())) / "run.sp")
    span = max(abs(value) for series in values.values() for value in series)
    edges = np.linspace(-span, span, max(6, min(16, count // 2)) + 1) * 1.05

    figure, grid = new_figure(2, 2, sharex=True)
    for axes, (figure_name, title) in zip(grid.flat, OFFSET_FIGURES):
        series = np.array(values[figure_name])
        sigma = float(np.std(series, ddof=1))
        row = figure_name.removesuffix("_mv")
        logged = logged_sigma(run, row, corner)
        if logged is not None:
            agree(sigma, logged, f"{row} sigma")
        print(f"plots:   {title}: sigma {sigma:.3f} mV of {count} samples")
        axes.hist(series, bins=edges, color="tab:blue", edgecolor="white")
        axes.axvline(0, color="grey", linewidth=0.6)
        axes.set_title(f"{title}, sigma {sigma:.2f} mV", fontsize=8)
        axes.yaxis.get_major_locator().set_params(integer=True)
    for axes in grid[1]:
        axes.set_xlabel("input-referred offset (mV)")
    for axes in grid[:, 0]:
        axes.set_ylabel("samples")
    figure.suptitle(f"Offset, {count} mismatch samples, simulated at {describe(corner, where, name)}", fontsize=9)
    figure.tight_layout()
    return figure


# wake from power-down

def plot_wake(run, corner, name):
    folder = corner_folder(run, "wake", corner)
    where = conditions(folder / "run.sp")
    args = post_arguments(folder, where)

    # judge the record as the run did
    try:
        record = post.wake_record(args)
    except WaveError as error:
        raise PlotError(f"{folder}: {error}") from None
    woken, level, first, release = record["samples"], record["level"], record["first"], record["release"]
    table = record["table"]
    time = signal(table, "time")
    error = record["error"]
    agree(error, printed(folder / "post.log", "error_pct_fs"), "wake error")
    period = record["period"]
    deadline = release + args.periods * period
    band = limit("wake")
    print(f"plots:   {len(woken)} reads after release, error {error:.3g} % FS from read {first}")

    shown = woken[: args.last + post.REFERENCE_CONVERSIONS]
    stop = shown[-1].read_time + 0.3 * period
    keep = (time >= release - period) & (time <= stop)
    reads = 1e6 * (np.array([sample.read_time for sample in shown]) - release)
    outputs = np.array([sample.vout for sample in shown])
    numbers = np.arange(1, len(shown) + 1)
    judged = ((numbers >= first) & (numbers <= args.last)) | (numbers == record["valid_number"])
    reference = numbers > args.last

    figure, (top, bottom) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    top.plot(1e6 * (time[keep] - release), differential(table)[keep], linewidth=0.8, label="after power-down")
    top.axhline(level, color="grey", linewidth=0.8, linestyle="--",
                label=f"running reference, reads {args.last + 1} and {args.last + 2}")
    top.plot(reads, outputs, "o", color="black", markersize=3, label="converter reads")
    top.set_ylabel("outp - outn (V)")
    top.legend(loc="lower right")

    # plot the reads against the reference, pinning those off the scale to its edge
    deviation = 100.0 * (outputs - level) / FULL_SCALE_V
    span = 3 * band
    pinned = np.clip(deviation, -span, span)
    outside = np.abs(deviation) > span
    bottom.axhspan(-band, band, color="tab:green", alpha=0.2, label=f"\u00b1{band:g} % FS")
    bottom.plot(reads[judged & ~outside], pinned[judged & ~outside], "o", color="black", markersize=3, label="judged")
    bottom.plot(reads[~judged & ~reference & ~outside], pinned[~judged & ~reference & ~outside], "o", mfc="none",
                color="black", markersize=3)
    bottom.plot(reads[reference & ~outside], pinned[reference & ~outside], "s", color="grey", markersize=3,
                label="reference")
    bottom.plot(reads[outside], pinned[outside], "v", mfc="none", color="grey", markersize=4)
    bottom.set_ylim(-span * 1.1, span * 1.1)
    bottom.set_ylabel("read - reference (% FS)")
    bottom.set_xlabel("time after power-down ends (us)")
    bottom.legend(loc="lower right")
    for axes in (top, bottom):
        axes.axvline(1e6 * (deadline - release), color="red", linewidth=0.8, linestyle=":")
    top.annotate(f"{args.periods} periods", (1e6 * (deadline - release), level), textcoords="offset points",
                 xytext=(3, -30), fontsize=7, color="red")
    top.set_title(f"Wake from power-down, x8, 2 MS/s, simulated at {describe(corner, where, name)}\n"
                  f"worst judged read {error:.2g} % FS off the running reference")
    figure.tight_layout()
    return figure


PLOTS = {
    "settle": plot_settle,
    "loop_gain": plot_loop,
    "noise": plot_noise,
    "thd": plot_thd,
    "offset": plot_offset,
    "wake": plot_wake,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/caesura", help="folder of a signoff run or sim")
    parser.add_argument("--name", help="the run's name in every title, for example 'run N' (default: its folder)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="these plots alone")
    args = parser.parse_args(argv)
    run = Path(args.run)
    name = args.name or f"run in {run}"
    if not run.is_dir():
        print(f"plots: no run folder {run} (run signoff first)", file=sys.stderr)
        return 1
    if not (run / "spec").is_dir():
        print(f"plots: {run} holds no spec folder, so it is not a signoff run", file=sys.stderr)
        return 1

    # Draw every plot before writing any, so that a missing or garbled file leaves the
    # earlier plots as they were instead of a mix of runs.
    figures = {}
    try:
        for plot in args.only or PLOTS:
            print(f"plots: {plot} from {run} at {args.corner}, titled {name}")
            figures[plot] = PLOTS[plot](run, args.corner, name)
    except (PlotError, WaveError, BenchError, EstimateError, OSError, ValueError) as error:
        print(f"plots: {plot}: {error}", file=sys.stderr)
        plt.close("all")
        return 1

    # write the plots
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    oversized = []
    for plot, figure in figures.items():
        path = out / f"{plot}.png"
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
        size = path.stat().st_size
        print(f"plots: wrote {path}, {size / 1000:.0f} kB")
        if size > MAX_BYTES:
            oversized.append(path.name)
    if oversized:
        print(f"plots: over {MAX_BYTES // 1000} kB: {', '.join(oversized)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
