"""Tests of the loop checks of the ota_loop bench on loop gains with known answers."""

import sys
from pathlib import Path

import numpy as np

TOOLS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(TOOLS))

from ota_loop import FAILURES, margin, op_check, superseded  # noqa: E402

FREQUENCY = np.logspace(0, 10, 201)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def test_negative_feedback_margin():
    print("two-pole loop, second pole at the unity-gain frequency")
    phase_margin, crossing = margin(FREQUENCY, two_pole(1e5, 100.0, 10e6))
    assert abs(crossing / 7.86e6 - 1) < 0.02
    assert abs(phase_margin - 51.8) < 1.0


def test_positive_feedback_has_no_margin():
    print("the same loop with its sign turned")
    phase_margin, reason = margin(FREQUENCY, -two_pole(1e5, 100.0, 10e6))
    assert phase_margin is None
    assert "no negative feedback" in reason


def test_integrating_loop_keeps_its_sign():
    print("loops whose dominant pole lies below the sweep")
    phase_margin, _ = margin(FREQUENCY, two_pole(1e9, 0.1, 10e6))
    assert phase_margin is not None and 0 < phase_margin < 90
    phase_margin, reason = margin(FREQUENCY, -two_pole(1e9, 0.1, 10e6))
    assert phase_margin is None and "no negative feedback" in reason


def test_loop_below_unity_has_no_margin():
    print("a loop that never reaches unity gain")
    phase_margin, reason = margin(FREQUENCY, two_pole(0.5, 100.0, 10e6))
    assert phase_margin is None
    assert "loop gain" in reason


def test_op_check_bounds_the_differential_output():
    print("operating point with outp - outn 20 mV off")
    good = {"xp": 1.6, "xn": 1.6, "outp": 1.21, "outn": 1.19, "vcmi": 1.6, "vcmo": 1.2, "r8": 3.3, "vbref": 0.8}
    failed, _ = op_check(good, {"x8": 1}, 3.3)
    assert failed and "diff" in failed[0]
    failed, _ = op_check(good, {"x8": 1, "swing": 0.01}, 3.3)
    assert not failed
    failed, _ = op_check(good | {"r8": 0.0}, {"x8": 1, "swing": 0.01}, 3.3)
    assert "range latch" in failed[0]


def test_replaced_attempts_are_not_judged():
    print("a case whose first .op attempt failed and whose second converged")
    log = ("@case fast_x8_p2\n@attempt 1 pivrel 0.001 pivtol 1e-13\nError: Transient op failed, timestep too small\n"
           "@attempt 2 pivrel 0.01 pivtol 1e-13\n@op xp 1.6\n@case slow_x8_p2\n@attempt 1 pivrel 0.001 pivtol 1e-13\n@op xp 1.6\n")
    kept = superseded(log)
    assert not FAILURES.search(kept)
    assert "@attempt 2" in kept and "@case slow_x8_p2" in kept and kept.count("@op xp") == 2

    print("the same case with its last attempt failed as well")
    log = log.replace("@op xp 1.6\n@case slow", "Error: Transient op failed, timestep too small\n@case slow", 1)
    assert FAILURES.search(superseded(log))
