"""Tests of the model bench's measurements on records with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(TOOLS))

from model_bench import (  # noqa: E402
    GAIN,
    PERIOD,
    SNDR_COUNT,
    SNDR_CYCLES,
    STEPS,
    ZERO,
    ZERO_SETTLE,
    BenchError,
    fill,
    pwl,
    slew_rate,
    sndr_db,
    staircase,
    zero_levels,
)


def write_step(path, time, output):
    columns = np.column_stack([time, output / 2, time, -output / 2])
    np.savetxt(path, columns)


def test_sndr_of_a_sine_with_known_noise():
    print("coherent sine of 1 V peak with 1 mV rms of white noise: SNDR 57.0 dB")
    generator = np.random.default_rng(7)
    index = np.arange(SNDR_COUNT)
    sine = np.sin(2 * np.pi * SNDR_CYCLES * index / SNDR_COUNT)
    record = sine + 1e-3 * generator.standard_normal(SNDR_COUNT)
    assert abs(sndr_db(record) - 20 * math.log10(math.sqrt(0.5) / 1e-3)) < 0.3


def test_sndr_counts_a_harmonic():
    print("a third harmonic 40 dB below the signal and no noise: SNDR 40 dB")
    index = np.arange(SNDR_COUNT)
    sine = np.sin(2 * np.pi * SNDR_CYCLES * index / SNDR_COUNT)
    third = 0.01 * np.sin(2 * np.pi * (3 * SNDR_CYCLES % SNDR_COUNT) * index / SNDR_COUNT)
    assert abs(sndr_db(sine + third) - 40.0) < 0.01


def test_sndr_ignores_dc():
    print("the same sine on 1 V of DC")
    index = np.arange(SNDR_COUNT)
    sine = np.sin(2 * np.pi * SNDR_CYCLES * index / SNDR_COUNT)
    third = 0.01 * np.sin(2 * np.pi * (3 * SNDR_CYCLES % SNDR_COUNT) * index / SNDR_COUNT)
    assert abs(sndr_db(1.0 + sine + third) - 40.0) < 0.01


def test_slew_rate_of_a_ramp(tmp_path):
    print("a 1 V step that ramps at 40 V/us, then holds")
    time = np.linspace(0, 150e-9, 3001)
    output = np.clip((time - 10e-9) * 40e6, 0, 1.0)
    write_step(tmp_path / "slew_1.txt", time, output)
    rate, step = slew_rate(tmp_path / "slew_1.txt", 1)
    assert abs(rate / 40e6 - 1) < 0.01
    assert abs(step - 1.0) < 1e-6


def test_slew_rate_of_a_falling_exponential(tmp_path):
    print("a -1 V exponential step with a 20 ns time constant: fastest rate 50 V/us")
    time = np.linspace(0, 150e-9, 3001)
    output = -np.where(time > 10e-9, 1 - np.exp(-(time - 10e-9) / 20e-9), 0.0)
    write_step(tmp_path / "slew_1.txt", time, output)
    rate, _ = slew_rate(tmp_path / "slew_1.txt", 1)
    assert 45e6 < rate < 50e6


def test_slew_rate_needs_a_step(tmp_path):
    print("an output that did not move must fail")
    time = np.linspace(0, 150e-9, 3001)
    write_step(tmp_path / "slew_1.txt", time, np.zeros_like(time))
    with pytest.raises(BenchError):
        slew_rate(tmp_path / "slew_1.txt", 1)


def test_slew_rate_of_a_missing_or_garbled_file(tmp_path):
    print("a missing file and a file of the wrong shape must fail")
    with pytest.raises(BenchError):
        slew_rate(tmp_path / "slew_0.txt", 0)
    (tmp_path / "slew_0.txt").write_text("1 2\n3 4\n")
    with pytest.raises(BenchError):
        slew_rate(tmp_path / "slew_0.txt", 0)


def test_staircase_levels():
    print("16 levels in x8 from -0.9 FS to +0.9 FS, after zero-input warm-up conversions in x8")
    levels, judged = staircase()
    assert len(judged) == STEPS
    assert judged[-1] == len(levels) - 1
    steps = [levels[index] for index in judged]
    assert all(x8 == 1 for _, x8 in steps)
    assert steps[0][0] == pytest.approx(-0.1125) and steps[-1][0] == pytest.approx(0.1125)
    assert all(later[0] > earlier[0] for earlier, later in zip(steps, steps[1:]))
    assert all(levels[index] == (0.0, 1) for index in range(judged[0]))


def test_zero_input_run_reaches_past_the_warm_up():
    print("the zero-input run takes x8 at conversions the compared record spends on its staircase, then x2")
    levels = zero_levels()
    _, judged = staircase()
    assert all(level == 0.0 for level, _ in levels)
    x8 = [index for index, (_, range_x8) in enumerate(levels) if range_x8 == 1]
    x2 = [index for index, (_, range_x8) in enumerate(levels) if range_x8 == 0]
    assert x8 == list(range(len(x8))) and x2 == list(range(len(x8), len(levels)))
    assert x8[-ZERO] >= judged[0]
    assert len(x2) == ZERO


def test_zero_input_averages_the_last_conversions_of_each_range(monkeypatch, tmp_path):
    print("x8 conversions drifting by 10 uV each and x2 ones at 70 and 50 uV: 95 uV and 60 uV")
    import model_bench

    def channel(folder, name, cells, levels, vddd):
        assert name != "model_channel"
        outputs, x2 = {}, [70e-6, 50e-6]
        for index, (_, x8) in enumerate(levels):
            outputs[index] = 100e-6 - 10e-6 * (index - ZERO_SETTLE) if x8 else x2.pop(0)
        return outputs

    monkeypatch.setattr(model_bench, "channel", channel)
    zero = model_bench.zero_input(tmp_path, "", 1.2)
    assert zero[1] == pytest.approx(95e-6) and zero[0] == pytest.approx(60e-6)


def test_pwl_changes_in_mid_p2():
    print("each level starts a quarter period after the clock's falling edge before its sample")
    text = pwl([0.0, 0.5, -0.25])
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times[0] == 0 and levels[0] == 0
    assert times[1] == pytest.approx(1.25 * PERIOD - 0.5e-9) and levels[1] == 0
    assert times[2] == pytest.approx(1.25 * PERIOD + 0.5e-9) and levels[2] == 0.5
    assert times[4] == pytest.approx(2.25 * PERIOD + 0.5e-9) and levels[4] == -0.25


def test_fill_fails_on_a_missing_name():
    print("a template without one of the names must fail")
    assert fill("a $cells b", cells="x") == "a x b"
    with pytest.raises(BenchError):
        fill("a $cells b", cells="x", levels="y")


def run_with_record(monkeypatch, tmp_path, zero_shift):
    """The bench's main on stand-in block results, with the zero-input conversions of the
    compared channel record moved by zero_shift. Returns the staircase model's parameters."""
    import model_bench

    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", "3.3"),
                        ("SIGNOFF_VDDD", "1.2"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    loops = {(fast, x8): {"a0": 2e7, "beta": 0.066 if x8 else 0.21, "crossover": 8e6, "offset": 1e-8}
             for fast in (1, 0) for x8 in (1, 0)}
    monkeypatch.setattr(model_bench, "capacitor_ratios", lambda *args: ({1: 8.0, 0: 2.0}, {1: 0.3e-12, 0: 1.2e-12}))
    monkeypatch.setattr(model_bench, "amplifier", lambda *args: (loops, {1: 5e7, 0: 9e6}))
    monkeypatch.setattr(model_bench, "noise", lambda *args: 9e-5)

    # every channel run goes through this stand-in, the zero-input run too, and only the
    # compared record is moved
    def channel(folder, name, cells, levels, vddd):
        record = {}
        for index, (level, x8) in enumerate(levels):
            record[index] = GAIN[x8] * level + (1.2e-4 if x8 else 0.7e-4)
            if level == 0 and name == "model_channel":
                record[index] += zero_shift
        return record

    taken = {}

    def model(folder, name, parameters, levels=None):
        taken[name] = dict(parameters)
        return np.linspace(-1, 1, len(levels) if levels is not None else SNDR_COUNT)

    monkeypatch.setattr(model_bench, "channel", channel)
    monkeypatch.setattr(model_bench, "model", model)
    assert model_bench.main() == 0
    return taken["model_staircase"]


def test_no_parameter_comes_from_the_compared_record(monkeypatch, tmp_path):
    print("1 mV added to the zero-input conversions of the compared record must move no parameter")
    plain = run_with_record(monkeypatch, tmp_path, 0.0)
    moved = run_with_record(monkeypatch, tmp_path, 1e-3)
    assert set(plain) == set(moved)
    changed = [key for key in plain if plain[key] != moved[key]]
    assert not changed, f"parameters taken from the compared record: {changed}"
