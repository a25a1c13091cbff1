"""Tests of the figures read from the cs_ctrl testbenches."""

import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(TOOLS))

from ctrl_sim import SimError, figure  # noqa: E402

BENCH_OUTPUT = """cs_ctrl bench, seed 20261222
FAIL at 125.000 us: valid rose 15 periods after pd fell or the speed changed, expected 16
31 wakes, 44 speed changes, 1356 samples read with valid high
failures = 1
cs_ctrl_tb.sv:406: $finish called at 8691500000 (1ps)
"""


def test_known_figure():
    print("a bench with one failure")
    assert figure(BENCH_OUTPUT, "failures") == 1


def test_missing_figure_fails():
    print("a bench that stopped before its last line")
    with pytest.raises(SimError):
        figure(BENCH_OUTPUT.replace("failures = 1\n", ""), "failures")


def test_garbled_figure_fails():
    print("a figure that is not a count")
    with pytest.raises(SimError):
        figure(BENCH_OUTPUT.replace("failures = 1", "failures = x"), "failures")
    with pytest.raises(SimError):
        figure(BENCH_OUTPUT.replace("failures = 1", "failures = -1"), "failures")


def test_repeated_figure_fails():
    print("a bench that printed its figure twice")
    with pytest.raises(SimError):
        figure(BENCH_OUTPUT + "failures = 0\n", "failures")
