"""Tests of the bench measurements on records with known answers."""

import re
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


VDD = 3.3
FAST = PERIOD
SLOW = 10 * PERIOD


def logic_record(plan, response, pd_periods=3, valid_at=None, step=1e-9):
    """A record of the channel behind its control logic (caesura).

    The clock runs pd_periods periods of power-down, and pd falls at the last of their
    falling edges. Each entry of plan is one conversion after it: (period, level, x8, tag,
    fast bias in p1, fast bias in p2). Its p1 is the first half of its period, the sample is
    taken at the falling clk edge, the output settles in p2 and smp falls 2 ns before p2 ends.
    The range latch holds x8 from the start of p1 to the end of p2, and range_tag and the bias
    of p2 move at the falling clk edge. valid rises at the falling edge that ends period
    valid_at, counted from the fall of pd.
    """
    starts = [pd_periods * FAST]
    for period, *_ in plan:
        starts.append(starts[-1] + period)
    time = np.arange(0.0, starts[-1] + 1e-12, step)
    clock = np.where((time % FAST) < FAST / 2, VDDD, 0.0)
    clock[time < FAST / 4] = 0.0
    release = (pd_periods - 0.5) * FAST
    vsig = np.full_like(time, plan[0][1])
    latch = np.zeros_like(time)
    tag = np.zeros_like(time)
    speed = np.full_like(time, VDDD if plan[0][4] else 0.0)
    strobe = np.zeros_like(time)
    output = np.zeros_like(time)
    for start, (period, level, x8, tagged, fast_p1, fast_p2) in zip(starts, plan):
        whole = (time >= start) & (time < start + period)
        p1 = whole & (time < start + period / 2)
        p2 = whole & ~p1
        clock[whole] = np.where(p1[whole], VDDD, 0.0)
        vsig[whole] = level
        latch[whole] = VDD if x8 else 0.0
        tag[p2] = VDDD if tagged else 0.0
        tag[p1] = tag[max(np.nonzero(p1)[0][0] - 1, 0)]
        speed[p1] = VDDD if fast_p1 else 0.0
        speed[p2] = VDDD if fast_p2 else 0.0
        strobe[p2 & (time > start + period / 2 + 3e-9) & (time < start + period - 2e-9)] = 3.3
        output[p2] = response(level, x8)
    valid = np.zeros_like(time)
    if valid_at is not None:
        valid[time >= release + valid_at * FAST] = VDDD
    return {
        "time": time,
        "v(clk)": clock,
        "v(vsig)": vsig,
        "v(smp)": strobe,
        "v(outp)": VCM + output / 2,
        "v(outn)": VCM - output / 2,
        "v(range_tag)": tag,
        "v(valid)": valid,
        "v(xdut.pd)": np.where(time < release, VDDD, 0.0),
        "v(xdut.speed_fast)": speed,
        "v(xdut.xchannel.xcap.r8)": latch,
    }


def function_plan(tags=None):
    """Eight 2 MS/s conversions (x8, x8, x2, x2, x2, x8, x8, x8), then at 200 kS/s two on the fast
    bias, one during the change of bias and three on the slow bias, all x8."""
    fast_levels = [0.1, 0.1, 0.4, -0.3, 0.2, 0.05, -0.1, 0.08]
    fast_ranges = [True, True, False, False, False, True, True, True]
    plan = [(FAST, level, x8, x8, True, True) for level, x8 in zip(fast_levels, fast_ranges)]
    plan += [(SLOW, 0.1, True, True, True, True), (SLOW, -0.07, True, True, True, True)]
    plan += [(SLOW, 0.1, True, True, True, False)]
    plan += [(SLOW, level, True, True, False, False) for level in (0.1, 0.1, -0.07)]
    if tags:
        plan = [entry[:3] + (tags.get(number, entry[3]),) + entry[4:] for number, entry in enumerate(plan, start=1)]
    return plan


def run_post(tmp_path, bench, *extra):
    return post.main([bench, "--dir", str(tmp_path), "--vddd", str(VDDD), "--vdd", str(VDD), *extra])


def figure(printed, name):
    """The value that a post printed for a figure."""
    values = re.findall(rf"(?m)^{name} = (\S+)$", printed)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return float(values[0])


def test_post_function_judges_each_conversion_in_its_latched_range(tmp_path, capsys):
    print("an ideal channel behind the logic, judged after two warm-up conversions at 2 MS/s")
    write_table(tmp_path / "function.dat", logic_record(function_plan(), ideal))
    assert run_post(tmp_path, "function", "--warmup", "2", "--slow-warmup", "1") == 0
    printed = capsys.readouterr().out
    assert ("# 8 conversions at 2 MS/s, at 200 kS/s 2 on the fast bias, 1 during the change of bias "
            "and 3 on the slow bias") in printed
    assert figure(printed, "error_pct_fs") == pytest.approx(0.0, abs=1e-9)
    assert "tag_mismatches = 0\n" in printed
    assert printed.count(", shows x2, tag x2") == 3


def test_post_function_error_is_the_worst_judged_one(tmp_path, capsys):
    print("extra errors of 2 and 4 mV on judged conversions, in both orders, and 40 mV on skipped ones")
    for small, large in ((0.4, -0.07), (-0.07, 0.4)):
        extra = {small: 2e-3, large: 4e-3, 0.1: 0.0}

        def response(vin, x8):
            return ideal(vin, x8) + extra.get(vin, 0.0)

        write_table(tmp_path / "function.dat", logic_record(function_plan(), response))
        assert run_post(tmp_path, "function", "--warmup", "2", "--slow-warmup", "1") == 0
        assert figure(capsys.readouterr().out, "error_pct_fs") == pytest.approx(0.2, rel=1e-6)

    # the change of bias and the warm-up conversions are not judged
    plan = function_plan()
    plan[10] = (SLOW, 0.03, True, True, True, False)
    plan[11] = (SLOW, 0.03, True, True, False, False)
    write_table(tmp_path / "function.dat", logic_record(plan, lambda vin, x8: ideal(vin, x8) + 0.04 * (vin == 0.03)))
    assert run_post(tmp_path, "function", "--warmup", "2", "--slow-warmup", "1") == 0
    assert figure(capsys.readouterr().out, "error_pct_fs") == pytest.approx(0.0, abs=1e-9)


def test_post_function_uses_the_latched_range(tmp_path, capsys):
    print("a channel whose latch holds x2 where the logic's tags say x8, and a doubled gain")
    plan = function_plan()
    plan[1] = (FAST, 0.1, False, True, True, True)
    write_table(tmp_path / "function.dat", logic_record(plan, ideal))
    assert run_post(tmp_path, "function", "--warmup", "1") == 0
    printed = capsys.readouterr().out
    assert figure(printed, "error_pct_fs") == pytest.approx(0.0, abs=1e-9)
    assert "tag_mismatches = 1\n" in printed

    write_table(tmp_path / "function.dat", logic_record(function_plan(), lambda vin, x8: 2 * ideal(vin, x8)))
    assert run_post(tmp_path, "function", "--warmup", "2") == 0
    assert figure(capsys.readouterr().out, "error_pct_fs") == pytest.approx(40.0, rel=1e-6)


def test_post_function_counts_tag_mismatches(tmp_path, capsys):
    print("range_tag wrong at one 2 MS/s and one 200 kS/s read, and at a warm-up read that is not judged")
    tags = {1: False, 4: True, 13: False}
    write_table(tmp_path / "function.dat", logic_record(function_plan(tags), ideal))
    assert run_post(tmp_path, "function", "--warmup", "2", "--slow-warmup", "1") == 0
    printed = capsys.readouterr().out
    assert "tag_mismatches = 2\n" in printed
    assert printed.count(", mismatch") == 2


def test_post_function_refuses_the_fast_clock_on_the_slow_bias(tmp_path, capsys):
    print("a 2 MS/s conversion whose p2 has the slow bias")
    plan = function_plan()
    plan[5] = (FAST, 0.05, True, True, True, False)
    write_table(tmp_path / "function.dat", logic_record(plan, ideal))
    assert run_post(tmp_path, "function", "--warmup", "2") == 1
    assert "against the clock and speed order" in capsys.readouterr().err


def test_post_function_fails_on_bad_input(tmp_path, capsys):
    print("too few slow conversions, an input too small to tell the gain, a garbled table, no vdd")
    plan = function_plan()[:-2]
    write_table(tmp_path / "function.dat", logic_record(plan, ideal))
    assert run_post(tmp_path, "function", "--warmup", "2", "--slow-warmup", "1") == 1

    plan = function_plan()
    plan[4] = (FAST, 0.003, False, False, True, True)
    write_table(tmp_path / "function.dat", logic_record(plan, ideal))
    assert run_post(tmp_path, "function", "--warmup", "2") == 1
    assert "too small to tell the gain" in capsys.readouterr().err

    (tmp_path / "function.dat").write_text((CASES / "garbled.dat").read_text())
    assert run_post(tmp_path, "function") == 1
    with pytest.raises(SystemExit):
        post.main(["function", "--dir", str(tmp_path), "--vddd", "1.2"])


def wake_plan(late, count=24, level=0.9 * 0.125, stuck=False):
    """A wake at 2 MS/s whose first two reads are zero, with extra error on the given reads."""
    values = [0.0, 0.0] + [ideal(level, True)] * (count - 2)
    for number, error in late.items():
        values[number - 1] += error
    if stuck:
        values = [0.0] * count
    plan = [(FAST, number, True, True, True, True) for number in range(1, count + 1)]
    return plan, (lambda number, x8: values[number - 1]), level


def wake_table(tmp_path, late=None, valid_at=16, stuck=False):
    plan, response, level = wake_plan(late or {}, stuck=stuck)
    table = logic_record(plan, response, valid_at=valid_at)
    table["v(vsig)"] = np.full_like(table["time"], level)
    write_table(tmp_path / "wake.dat", table)


def test_post_wake_judges_from_release_against_the_later_reads(tmp_path, capsys):
    print("a wake with 4 mV more on read 16, the one valid marks")
    wake_table(tmp_path, {16: 4e-3})
    assert run_post(tmp_path, "wake") == 0
    printed = capsys.readouterr().out
    assert "error_pct_fs = 0.2\n" in printed
    assert "valid_delay_periods = 16\n" in printed
    assert "# sample 16: read" in printed and " judged valid" in printed


def test_post_wake_judges_the_last_sample_read_within_16_periods(tmp_path, capsys):
    print("reads 15 and 16 are read 15.5 and 16.5 periods after release, so 15 is judged")
    wake_table(tmp_path, {14: 8e-3, 15: 2e-3}, valid_at=18)
    assert run_post(tmp_path, "wake") == 0
    printed = capsys.readouterr().out
    assert "error_pct_fs = 0.1\n" in printed
    assert "valid_delay_periods = 18\n" in printed
    wake_table(tmp_path, {14: 2e-3, 15: 8e-3}, valid_at=18)
    assert run_post(tmp_path, "wake") == 0
    assert "error_pct_fs = 0.4\n" in capsys.readouterr().out


def test_post_wake_judges_the_read_that_valid_marks(tmp_path, capsys):
    print("valid rising after 12 periods, on a read 6 mV off")
    wake_table(tmp_path, {12: 6e-3}, valid_at=12)
    assert run_post(tmp_path, "wake") == 0
    printed = capsys.readouterr().out
    assert "valid_delay_periods = 12\n" in printed
    assert "error_pct_fs = 0.3\n" in printed


def test_post_wake_fails_without_valid_or_a_running_reference(tmp_path, capsys):
    print("valid never rising, valid between clock edges, a channel stuck at zero, a short record")
    wake_table(tmp_path, valid_at=None)
    assert run_post(tmp_path, "wake") == 1
    assert "valid never rises" in capsys.readouterr().err
    wake_table(tmp_path, valid_at=16.3)
    assert run_post(tmp_path, "wake") == 1
    assert "away from a falling clk edge" in capsys.readouterr().err
    wake_table(tmp_path, stuck=True)
    assert run_post(tmp_path, "wake") == 1
    assert "running reference" in capsys.readouterr().err
    assert run_post(tmp_path, "wake", "--last", "23") == 1


def speed_record(fast_offset, conditioning_offset, slow_offsets):
    """Zero-input record as the offset bench makes it: nine 2 MS/s conversions, the last one x2,
    four with the slow bias, then 200 kS/s ones."""

    def held(offset):
        return lambda vin, x8: ideal(vin + offset(x8), x8)

    fast = synthetic([0.0] * 9, [True] * 8 + [False], held(lambda x8: fast_offset))
    conditioning = synthetic([0.0] * 4, [True] * 4, held(lambda x8: conditioning_offset))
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
    assert "# offset.dat: 9 conversions at 2 MS/s, 8 at 200 kS/s" in printed
    assert "offset_x8_mv = 1\n" in printed
    assert "offset_x2_mv = 1\n" in printed
    assert "offset_x8_slow_mv = -2\n" in printed
    assert "offset_x2_slow_mv = 3\n" in printed


def test_post_offset_fails_without_slow_conversions(tmp_path):
    table = speed_record(1e-3, 50e-3, {True: -2e-3, False: 3e-3})
    cut = table["time"] < 13 * PERIOD
    write_table(tmp_path / "offset.dat", {name: values[cut] for name, values in table.items()})
    assert post.main(["offset", "--dir", str(tmp_path), "--vddd", "1.2"]) == 1
