#!/usr/bin/env python3
"""Figures of the channel benches from their waveform tables."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import (  # noqa: E402
    FULL_SCALE_V,
    conversions,
    function_error,
    measured_x8,
    offset_mv,
    reference_level,
    require,
    settle_error,
    thd_dbc,
    wake_error,
)
from waveform import WaveError, crossings, read_table, signal, value_at  # noqa: E402

FUNCTION_LIMIT_PCT_FS = 0.5
SLOW_SPACING_S = 2.5e-6

# nodes of the benches that run the channel through its control logic (caesura)
PD = "v(xdut.pd)"
SPEED = "v(xdut.speed_fast)"
LATCH = "v(xdut.xchannel.xcap.r8)"
TAG = "v(range_tag)"
VALID = "v(valid)"
REFERENCE_CONVERSIONS = 2


def load(folder, name, vddd, warmup):
    table = read_table(Path(folder) / name)
    samples = conversions(table, vddd)
    print(f"# {name}: {len(samples)} conversions, {warmup} taken as warm-up")
    return samples[warmup:]


def release_time(table, vddd, name):
    """The instant at which the control logic lets the channel out of power-down."""
    released = crossings(signal(table, "time"), signal(table, PD), vddd / 2.0, rising=False)
    if released.size != 1:
        raise WaveError(f"{name}: power-down falls {released.size} times, once expected")
    return float(released[0])


def woken(folder, name, args):
    """A record of the channel behind its logic, and its conversions after power-down ends.

    Each conversion is judged in the range that cap_array's latch held while it was amplified.
    """
    table = read_table(Path(folder) / name)
    release = release_time(table, args.vddd, name)
    samples = conversions(table, args.vddd, after=release, range_signal=LATCH, range_level=args.vdd / 2.0,
                          range_at_read=True)
    print(f"# {name}: pd falls at {release * 1e6:.3f} us, {len(samples)} conversions after it")
    return table, release, samples


def periods_and_bias(table, samples, vddd):
    """For each conversion, the clock period that ended it and whether its p1 and p2 had the fast bias.

    speed_fast moves only at falling clk edges, so its level at the rising edge that starts p1
    and at the read tells the bias of the whole conversion.
    """
    time = signal(table, "time")
    clock = signal(table, "v(clk)")
    speed = signal(table, SPEED)
    rises = crossings(time, clock, vddd / 2.0, rising=True)
    falls = crossings(time, clock, vddd / 2.0, rising=False)
    result = []
    for sample in samples:
        rise = rises[rises < sample.sample_time]
        fall = falls[falls < sample.sample_time]
        if rise.size == 0 or fall.size == 0:
            raise WaveError(f"no whole period ends with the sample at {sample.sample_time * 1e6:.3f} us")
        period = sample.sample_time - fall[-1]
        bias = tuple(value_at(time, speed, instant) > vddd / 2.0 for instant in (rise[-1], sample.read_time))
        result.append((period, bias))
    return result


def check_speed_order(samples, periods):
    """Fail where a conversion ran on the 2 MHz clock while any part of it had the slow bias."""
    for sample, (period, bias) in zip(samples, periods):
        if period < SLOW_SPACING_S and not all(bias):
            raise WaveError(
                f"the sample at {sample.sample_time * 1e6:.3f} us ran on the 2 MHz clock with the slow bias, "
                "against the clock and speed order"
            )


def tags(table, samples, vddd):
    """range_tag at each read, the falling edge of smp."""
    time = signal(table, "time")
    tag = signal(table, TAG)
    return [value_at(time, tag, sample.read_time) > vddd / 2.0 for sample in samples]


def run_function(args):
    table, _, samples = woken(args.dir, "function.dat", args)
    periods = periods_and_bias(table, samples, args.vddd)
    check_speed_order(samples, periods)

    # sort the conversions by clock and bias
    fast, slow_clock_fast_bias, slow, changing = [], [], [], []
    for sample, (period, bias) in zip(samples, periods):
        if period < SLOW_SPACING_S:
            fast.append(sample)
        elif all(bias):
            slow_clock_fast_bias.append(sample)
        elif not any(bias):
            slow.append(sample)
        else:
            changing.append(sample)
    print(
        f"# {len(fast)} conversions at 2 MS/s, at 200 kS/s {len(slow_clock_fast_bias)} on the fast bias, "
        f"{len(changing)} during the change of bias and {len(slow)} on the slow bias"
    )
    print(f"# {args.warmup} taken as warm-up at 2 MS/s, {args.slow_warmup} on the slow bias")

    # judge every conversion but the warm-up ones and those during a change of bias
    fast_judged = require(fast[args.warmup:], 2, "2 MS/s")
    slow_judged = require(slow[args.slow_warmup:], 2, "200 kS/s on the slow bias")
    for sample in changing + slow[: args.slow_warmup]:
        print(f"# t={sample.sample_time * 1e6:9.3f} us vin={sample.vin:+.5f} vout={sample.vout:+.6f} not judged")
    settled = [sample for sample in slow[: args.slow_warmup] if sample.vin == slow_judged[0].vin]
    if settled:
        step = 1e6 * (slow_judged[0].vout - settled[-1].vout)
        print(f"# the first judged 200 kS/s conversion moved {step:+.1f} uV from the last warm-up one at its input")
    judged = sorted(fast_judged + slow_clock_fast_bias + slow_judged, key=lambda sample: sample.sample_time)

    # compare range_tag with the gain that each output shows
    shown = measured_x8(judged, FUNCTION_LIMIT_PCT_FS)
    mismatches = 0
    for sample, tag, x8 in zip(judged, tags(table, judged, args.vddd), shown):
        mismatch = tag != x8
        mismatches += mismatch
        print(
            f"# t={sample.sample_time * 1e6:9.3f} us {'x8' if sample.x8 else 'x2'} vin={sample.vin:+.5f} "
            f"vout={sample.vout:+.5f} ideal={sample.ideal:+.5f} err={sample.error_pct_fs:.4f}% FS, "
            f"shows {'x8' if x8 else 'x2'}, tag {'x8' if tag else 'x2'}{', mismatch' if mismatch else ''}"
        )
    return {"error_pct_fs": function_error(judged), "tag_mismatches": mismatches}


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
    for suffix, chosen, dropped in (("", fast, args.warmup), ("_slow", slow, args.slow_warmup)):
        for range_name, x8 in (("x8", True), ("x2", False)):
            judged = [sample for sample in chosen[dropped:] if sample.x8 == x8]
            require(judged, 1, f"offset{suffix} {range_name}")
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


def wake_record(args):
    """The wake record judged: the woken conversions, the running reference after them and the valid read."""
    table, release, samples = woken(args.dir, "wake.dat", args)
    samples = require(samples, args.last + REFERENCE_CONVERSIONS, "wake")
    check_speed_order(samples, periods_and_bias(table, samples, args.vddd))
    first = read_within(samples, release, args.periods)
    reference = samples[args.last : args.last + REFERENCE_CONVERSIONS]
    level = reference_level(reference, FUNCTION_LIMIT_PCT_FS)

    # find the first rise of valid and the conversion that the converter reads with it
    time = signal(table, "time")
    rises = crossings(time, signal(table, VALID), args.vddd / 2.0, rising=True)
    if rises.size == 0:
        raise WaveError("valid never rises after the wake")
    valid_rise = float(rises[0])
    period = float(np.median(np.diff([sample.sample_time for sample in samples])))
    delay = (valid_rise - release) / period
    if abs(delay - round(delay)) > 0.1:
        raise WaveError(f"valid rises {delay:.3f} periods after pd falls, away from a falling clk edge")
    with_valid = [number for number, sample in enumerate(samples, start=1) if sample.read_time > valid_rise]
    if not with_valid:
        raise WaveError("no conversion is read after valid rises")

    # judge the reads within the deadline to the last one, and the read that valid first marks
    valid_sample = samples[with_valid[0] - 1]
    error = max(
        wake_error(samples, reference, first, args.last, FUNCTION_LIMIT_PCT_FS),
        100.0 * abs(valid_sample.vout - level) / FULL_SCALE_V,
    )
    return {
        "error": error,
        "level": level,
        "table": table,
        "release": release,
        "samples": samples,
        "first": first,
        "valid_periods": int(round(delay)),
        "valid_number": with_valid[0],
        "period": period,
    }


def run_wake(args):
    record = wake_record(args)
    samples, level, first = record["samples"], record["level"], record["first"]
    for number, sample in enumerate(samples, start=1):
        marks = " judged" if first <= number <= args.last else ""
        marks += " reference" if args.last < number <= args.last + REFERENCE_CONVERSIONS else ""
        marks += " valid" if number == record["valid_number"] else ""
        print(
            f"# sample {number:2d}: read {sample.read_time - record['release']:.3e} s after release, "
            f"{sample.vout:+.5f} V{marks}"
        )
    print(f"# valid rises {record['valid_periods']} periods after pd falls, with sample {record['valid_number']}")
    print(f"# running reference {level:+.6f} V")
    return {"error_pct_fs": record["error"], "valid_delay_periods": record["valid_periods"]}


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
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--warmup", type=int, default=6,
                        help="2 MS/s conversions dropped at the start of a record, or after pd falls behind the logic")
    parser.add_argument("--slow-warmup", type=int, default=1,
                        help="200 kS/s conversions on the slow bias dropped first")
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
    if args.vdd is None and args.bench in ("function", "wake"):
        parser.error("the analog supply is unknown: give --vdd or set SIGNOFF_VDD")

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
