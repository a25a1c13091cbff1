#!/usr/bin/env python3
"""Figures of the channel benches from their waveform tables."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import (  # noqa: E402
    conversions,
    function_error,
    offset_mv,
    require,
    settle_error,
    thd_dbc,
    wake_error,
)
from waveform import WaveError, crossings, read_table, signal, value_at  # noqa: E402

FUNCTION_LIMIT_PCT_FS = 0.5
SLOW_SPACING_S = 2.5e-6


def load(folder, name, vddd, warmup):
    table = read_table(Path(folder) / name)
    samples = conversions(table, vddd)
    print(f"# {name}: {len(samples)} conversions, {warmup} taken as warm-up")
    return samples[warmup:]


def slow_dropped(args):
    """Conversions dropped at the start of a 200 kS/s record: conditioning, then warm-up."""
    return args.pre + args.slow_warmup


def run_function(args):
    judged = require(load(args.dir, "function_fast.dat", args.vddd, args.warmup), 2, "fast")
    judged += require(load(args.dir, "function_slow.dat", args.vddd, slow_dropped(args)), 2, "slow")
    for sample in judged:
        range_name = "x8" if sample.x8 else "x2"
        print(
            f"# t={sample.sample_time * 1e6:9.3f} us {range_name} vin={sample.vin:+.5f} "
            f"vout={sample.vout:+.5f} ideal={sample.ideal:+.5f} err={sample.error_pct_fs:.4f}% FS"
        )
    return {"error_pct_fs": function_error(judged)}


def run_settle(args):
    figures = {}
    for range_name in ("x8", "x2"):
        normal = require(load(args.dir, f"settle_{range_name}.dat", args.vddd, 0), 2, range_name)
        long_phase = require(load(args.dir, f"settle_{range_name}_long.dat", args.vddd, 0), 2, range_name)
        print(f"# {range_name}: {normal[-1].vout:+.6f} V against {long_phase[-1].vout:+.6f} V")
        figures[f"error_{range_name}_pct_fs"] = settle_error(normal, long_phase)
    return figures


def run_thd(args):
    samples = require(load(args.dir, "thd.dat", args.vddd, args.warmup), args.points, "thd")
    values = [sample.vout for sample in samples[: args.points]]
    print(f"# {len(values)} samples, peak {max(values):+.4f} V, trough {min(values):+.4f} V")
    return {"thd_dbc": thd_dbc(values, args.cycles)}


def run_offset(args):
    table = read_table(Path(args.dir) / "offset.dat")
    samples = conversions(table, args.vddd)
    fast, slow = by_speed(table, samples, args.vddd)
    print(f"# offset.dat: {len(fast)} conversions at 2 MS/s, {len(slow)} at 200 kS/s")
    figures = {}
    for suffix, chosen, dropped, needed in (("", fast, args.warmup, 2), ("_slow", slow, args.slow_warmup, 1)):
        for range_name, x8 in (("x8", True), ("x2", False)):
            judged = [sample for sample in chosen[dropped:] if sample.x8 == x8]
            require(judged, needed, f"offset{suffix} {range_name}")
            figures[f"offset_{range_name}{suffix}_mv"] = offset_mv(judged)
    return figures


def by_speed(table, samples, vddd):
    """Conversions taken with the fast bias, and those of the 200 kS/s clock with the slow bias.

    Conversions at the 2 MS/s clock with the slow bias condition the CMFB and belong to neither.
    """
    time = signal(table, "time")
    speed = signal(table, "v(speed_fast)")
    fast, slow = [], []
    for previous, sample in zip([None] + samples[:-1], samples):
        if value_at(time, speed, sample.sample_time) > vddd / 2.0:
            fast.append(sample)
        elif previous is not None and sample.sample_time - previous.sample_time > SLOW_SPACING_S:
            slow.append(sample)
    return fast, slow


def run_wake(args):
    reference = require(load(args.dir, "wake_running.dat", args.vddd, args.warmup), 2, "running")
    table = read_table(Path(args.dir) / "wake.dat")
    released = crossings(signal(table, "time"), signal(table, "v(pd)"), args.vddd / 2.0, rising=False)
    if released.size != 1:
        raise WaveError(f"power-down falls {released.size} times, once expected")
    release = float(released[0])
    woken = require(conversions(table, args.vddd, after=release), args.last, "wake")
    first = read_within(woken, release, args.periods)
    for number, sample in enumerate(woken, start=1):
        mark = " judged" if first <= number <= args.last else ""
        print(f"# sample {number:2d}: read {sample.read_time - release:.3e} s after release, {sample.vout:+.5f} V{mark}")
    error = wake_error(woken, reference, first, args.last, FUNCTION_LIMIT_PCT_FS)
    return {"error_pct_fs": error}


def read_within(samples, release, periods):
    """Number of the last conversion that the converter reads within `periods` clock periods of release."""
    period = float(np.median(np.diff([sample.sample_time for sample in samples])))
    deadline = release + periods * period
    within = [number for number, sample in enumerate(samples, start=1) if sample.read_time <= deadline]
    if not within:
        raise WaveError(f"no conversion is read within {periods} periods of release")
    return within[-1]


BENCHES = {
    "function": run_function,
    "settle": run_settle,
    "thd": run_thd,
    "offset": run_offset,
    "wake": run_wake,
}


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vddd", type=float, default=os.environ.get("SIGNOFF_VDDD"))
    parser.add_argument("--warmup", type=int, default=6, help="conversions dropped at the start of a 2 MS/s record")
    parser.add_argument("--pre", type=int, default=10, help="2 MS/s periods ahead of a 200 kS/s record")
    parser.add_argument("--slow-warmup", type=int, default=1, help="200 kS/s conversions dropped after them")
    parser.add_argument("--points", type=int, default=64)
    parser.add_argument("--cycles", type=int, default=29)
    parser.add_argument("--periods", type=int, default=16, help="periods after release within which the output must settle")
    parser.add_argument("--last", type=int, default=20)
    return parser


def main(argv=None):
    parser = arguments()
    args = parser.parse_args(argv)
    if args.vddd is None:
        parser.error("the digital supply is unknown: give --vddd or set SIGNOFF_VDDD")

    try:
        figures = BENCHES[args.bench](args)
    except WaveError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
