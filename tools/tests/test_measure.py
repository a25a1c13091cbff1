"""Tests of the bench measurements on records with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1]
CASES = TOOLS.parent / "tests" / "cases"
sys.path.insert(0, str(TOOLS))

import post  # noqa: E402
from measure import (  # noqa: E402
    conversions,
    function_error,
    offset_mv,
    settle_error,
    thd_dbc,
    wake_error,
)
from waveform import WaveError, crossings, read_table  # noqa: E402

VDDD = 1.2
PERIOD = 500e-9
VCM = 1.2


def synthetic(levels, ranges, response, period=PERIOD, pd_release=None):
    """A channel record: clk high in the first half of each period (p1), low in p2.

    levels[k] and ranges[k] hold from mid-p2 of period k-1 to mid-p2 of period k.
    response(vin, x8) gives the differential output that settles during the p2 after sample k;
    smp is high in p2 and falls 2 ns before it ends. In p1 the outputs are shorted.
    """
    count = len(levels)
    time = np.arange(0.0, count * period + 1e-9, 1e-9)
    phase = (time % period) / period
    clock = np.where((phase < 0.5) & (time > 2e-9), VDDD, 0.0)
    index = np.clip(((time + 0.25 * period) // period).astype(int), 0, count - 1)
    vsig = np.asarray(levels, dtype=float)[index]
    range_x8 = np.where(np.asarray(ranges)[index], VDDD, 0.0)

    strobe = np.where((phase > 0.5 + 3e-9 / period) & (phase < 1.0 - 2e-9 / period), 3.3, 0.0)
    output = np.zeros_like(time)
    for period_index in range(count):
        amplify = (time >= period_index * period + period / 2) & (time < (period_index + 1) * period)
        output[amplify] = response(levels[period_index], ranges[period_index])
    table = {
        "time": time,
        "v(clk)": clock,
        "v(vsig)": vsig,
        "v(range_x8)": range_x8,
        "v(smp)": strobe,
        "v(outp)": VCM + output / 2,
        "v(outn)": VCM - output / 2,
    }
    if pd_release is not None:
        table["v(pd)"] = np.where(time < pd_release, VDDD, 0.0)
    return table


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def ideal(vin, x8):
    return (8.0 if x8 else 2.0) * vin


LEVELS = [0.1, -0.05, 0.02, 0.4, -0.3, 0.1]
RANGES = [True, True, True, False, False, False]


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, values, 0.25, rising=True) == pytest.approx([0.25])
    assert crossings(time, values, 0.25, rising=False) == pytest.approx([2.75])


def test_ideal_channel_has_no_error():
    samples = conversions(synthetic(LEVELS, RANGES, ideal), VDDD)
    assert len(samples) == len(LEVELS)
    assert [sample.x8 for sample in samples] == RANGES
    assert [sample.vin for sample in samples] == pytest.approx(LEVELS)
    assert function_error(samples) == pytest.approx(0.0, abs=1e-9)


def test_known_offset_gives_known_error():
    samples = conversions(synthetic(LEVELS, RANGES, lambda v, x8: ideal(v, x8) + 5e-3), VDDD)
    assert function_error(samples) == pytest.approx(0.25, rel=1e-6)


def test_doubled_gain_and_swapped_sign_are_caught():
    doubled = conversions(synthetic(LEVELS, RANGES, lambda v, x8: 2 * ideal(v, x8)), VDDD)
    assert function_error(doubled) == pytest.approx(100 * 0.8 / 2.0, rel=1e-6)
    inverted = conversions(synthetic(LEVELS, RANGES, lambda v, x8: -ideal(v, x8)), VDDD)
    assert function_error(inverted) == pytest.approx(100 * 1.6 / 2.0, rel=1e-6)


def test_a_record_starting_inside_p1_skips_the_partial_sample():
    table = synthetic(LEVELS, RANGES, ideal)
    table["v(clk)"][:5] = VDDD
    samples = conversions(table, VDDD)
    assert len(samples) == len(LEVELS) - 1
    assert samples[0].vin == pytest.approx(LEVELS[1])


def test_range_is_taken_at_the_sampling_edge():
    # A range read at the rising edge would judge sample 4 (the first x2 one) with gain 8.
    samples = conversions(synthetic(LEVELS, RANGES, ideal), VDDD)
    assert samples[3].x8 is False and samples[3].gain == 2.0


def test_held_value_belongs_to_its_own_sample():
    # Each level differs, so reading one period early or late shows an error.
    samples = conversions(synthetic(LEVELS, RANGES, ideal), VDDD)
    assert [sample.vout for sample in samples] == pytest.approx([ideal(v, r) for v, r in zip(LEVELS, RANGES)])


def test_worst_error_is_picked_in_either_order():
    errors = {0.1: 4e-3, 0.02: 1e-3}

    def response(vin, x8):
        return ideal(vin, x8) + errors.get(vin, 0.0)

    forward = conversions(synthetic([0.1, 0.02], [True, True], response), VDDD)
    backward = conversions(synthetic([0.02, 0.1], [True, True], response), VDDD)
    assert function_error(forward) == pytest.approx(0.2, rel=1e-6)
    assert function_error(backward) == pytest.approx(0.2, rel=1e-6)


def test_settle_error_compares_the_last_conversion():
    normal = conversions(synthetic([-0.11, 0.11], [True, True], lambda v, x8: ideal(v, x8) - 1e-3 * (v > 0)), VDDD)
    long_phase = conversions(synthetic([-0.11, 0.11], [True, True], ideal), VDDD)
    assert settle_error(normal, long_phase) == pytest.approx(0.05, rel=1e-6)


def test_offset_keeps_its_sign():
    plus = conversions(synthetic([0.0] * 4, [True] * 4, lambda v, x8: 8e-3), VDDD)
    minus = conversions(synthetic([0.0] * 4, [False] * 4, lambda v, x8: -2e-3), VDDD)
    assert offset_mv(plus) == pytest.approx(1.0, rel=1e-6)
    assert offset_mv(minus) == pytest.approx(-1.0, rel=1e-6)


def test_thd_of_a_known_third_harmonic():
    count, cycles = 64, 29
    phase = 2 * np.pi * cycles * np.arange(count) / count
    clean = 0.9 * np.sin(phase)
    assert thd_dbc(clean + 0.9e-3 * np.sin(3 * phase), cycles) == pytest.approx(-60.0, abs=0.01)
    assert thd_dbc(clean + 1.8e-3 * np.sin(3 * phase), cycles) == pytest.approx(-53.98, abs=0.01)
    assert thd_dbc(clean + 0.9e-3 * np.cos(2 * phase) + 0.9e-3 * np.sin(5 * phase), cycles) == pytest.approx(
        -56.99, abs=0.01
    )


def test_thd_refuses_a_folding_plan():
    with pytest.raises(WaveError):
        thd_dbc(np.sin(2 * np.pi * 16 * np.arange(64) / 64), 16)


def test_wake_judges_against_a_running_channel():
    level = 0.9 * 0.125
    running = conversions(synthetic([level] * 6, [True] * 6, ideal), VDDD)
    stuck = conversions(synthetic([level] * 24, [True] * 24, lambda v, x8: 0.0), VDDD)
    assert wake_error(stuck, running, 16, 20, 0.5) == pytest.approx(45.0, rel=1e-6)

    late = {16: 3e-3, 19: 1e-3}
    values = [ideal(level, True) + late.get(k, 0.0) for k in range(1, 25)]
    forward = conversions(synthetic(list(range(1, 25)), [True] * 24, lambda k, x8: values[k - 1]), VDDD)
    values.reverse()
    backward = conversions(synthetic(list(range(1, 25)), [True] * 24, lambda k, x8: values[k - 1]), VDDD)
    assert wake_error(forward, running, 16, 20, 0.5) == pytest.approx(0.15, rel=1e-6)
    assert wake_error(backward, running, 5, 9, 0.5) == pytest.approx(0.15, rel=1e-6)


def test_wake_refuses_a_reference_that_is_not_running():
    level = 0.9 * 0.125
    dead = conversions(synthetic([level] * 6, [True] * 6, lambda v, x8: 0.0), VDDD)
    with pytest.raises(WaveError):
        wake_error(dead, dead, 1, 3, 0.5)


def test_tables_that_are_missing_or_garbled_fail(tmp_path):
    with pytest.raises(WaveError):
        read_table(tmp_path / "absent.dat")
    with pytest.raises(WaveError):
        read_table(CASES / "garbled.dat")
    with pytest.raises(WaveError):
        conversions(read_table(CASES / "short_header.dat"), VDDD)


def test_post_prints_figures_and_fails_on_bad_input(tmp_path, capsys):
    write_table(tmp_path / "function_fast.dat", synthetic(LEVELS, RANGES, ideal))
    write_table(tmp_path / "function_slow.dat", synthetic(LEVELS[:4], RANGES[:4], lambda v, x8: ideal(v, x8) + 2e-3))
    arguments = ["--dir", str(tmp_path), "--vddd", "1.2", "--warmup", "1", "--pre", "1", "--slow-warmup", "0"]
    assert post.main(["function"] + arguments) == 0
    assert "error_pct_fs = 0.1\n" in capsys.readouterr().out

    (tmp_path / "function_slow.dat").write_text((CASES / "garbled.dat").read_text())
    assert post.main(["function", "--dir", str(tmp_path), "--vddd", "1.2"]) == 1


def wake_record(tmp_path, late):
    """A wake record released 10 ns before period 2, with extra error on the given samples."""
    level = 0.9 * 0.125
    write_table(tmp_path / "wake_running.dat", synthetic([level] * 8, [True] * 8, ideal))
    count = 26
    values = [0.0, 0.0] + [ideal(level, True)] * (count - 2)
    for number, error in late.items():
        values[1 + number] += error
    table = synthetic(list(range(count)), [True] * count, lambda k, x8: values[k], pd_release=2 * PERIOD - 10e-9)
    table["v(vsig)"] = np.full_like(table["time"], level)
    write_table(tmp_path / "wake.dat", table)
    return ["wake", "--dir", str(tmp_path), "--vddd", "1.2", "--warmup", "4"]


def test_post_wake_counts_samples_from_release(tmp_path, capsys):
    assert post.main(wake_record(tmp_path, {16: 4e-3})) == 0
    assert "error_pct_fs = 0.2\n" in capsys.readouterr().out


def test_post_wake_judges_the_last_sample_read_within_16_periods(tmp_path, capsys):
    # Sample 15 is read 15.02 periods after release and sample 16 at 16.02, so 15 is judged.
    assert post.main(wake_record(tmp_path, {14: 8e-3, 15: 2e-3})) == 0
    assert "error_pct_fs = 0.1\n" in capsys.readouterr().out
    assert post.main(wake_record(tmp_path, {14: 2e-3, 15: 8e-3})) == 0
    assert "error_pct_fs = 0.4\n" in capsys.readouterr().out


def speed_record(fast_offset, conditioning_offset, slow_offsets):
    """Zero-input record: ten 2 MS/s conversions, six with the slow bias, then 200 kS/s ones."""

    def held(offset):
        return lambda vin, x8: ideal(vin + offset(x8), x8)

    fast = synthetic([0.0] * 10, [True] * 8 + [False] * 2, held(lambda x8: fast_offset))
    conditioning = synthetic([0.0] * 6, [True] * 6, held(lambda x8: conditioning_offset))
    slow_ranges = [True] * 6 + [False] * 2
    slow = synthetic([0.0] * 8, slow_ranges, held(lambda x8: slow_offsets[x8]), period=10 * PERIOD)
    parts = [(fast, VDDD), (conditioning, 0.0), (slow, 0.0)]
    table, start = {}, 0.0
    for number, (part, speed) in enumerate(parts):
        # end every part but the last in p2, so that no clock edge appears at a joint
        if number < len(parts) - 1:
            whole = part["time"] < part["time"][-1]
            part = {name: values[whole] for name, values in part.items()}
        part["time"] = part["time"] + start
        part["v(speed_fast)"] = np.full_like(part["time"], speed)
        start = part["time"][-1] + 1e-9
        for name, values in part.items():
            table[name] = np.concatenate([table.get(name, np.empty(0)), values])
    return table


def test_post_offset_splits_the_record_by_speed(tmp_path, capsys):
    write_table(tmp_path / "offset.dat", speed_record(1e-3, 50e-3, {True: -2e-3, False: 3e-3}))
    assert post.main(["offset", "--dir", str(tmp_path), "--vddd", "1.2", "--warmup", "6", "--slow-warmup", "4"]) == 0
    printed = capsys.readouterr().out
    assert "# offset.dat: 10 conversions at 2 MS/s, 8 at 200 kS/s" in printed
    assert "offset_x8_mv = 1\n" in printed
    assert "offset_x2_mv = 1\n" in printed
    assert "offset_x8_slow_mv = -2\n" in printed
    assert "offset_x2_slow_mv = 3\n" in printed


def test_post_offset_fails_without_slow_conversions(tmp_path):
    table = speed_record(1e-3, 50e-3, {True: -2e-3, False: 3e-3})
    cut = table["time"] < 16 * PERIOD
    write_table(tmp_path / "offset.dat", {name: values[cut] for name, values in table.items()})
    assert post.main(["offset", "--dir", str(tmp_path), "--vddd", "1.2"]) == 1
