"""Tests of the loop checks of the ota_loop bench on loop gains with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(TOOLS))

import ota_loop  # noqa: E402
from ota_loop import FAILURES, control_block, margin, op_check, op_guard, split_loops, superseded  # noqa: E402
from subckt import NetlistError, read  # noqa: E402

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


CORE = """
.subckt ota vdd vss inp inn outp outn vcmo vbref
XP1 yn inp tail vdd sg13_hv_pmos w=50u l=1.25u
XP2 yp inn tail vdd sg13_hv_pmos w=50u l=1.25u
XP3 outn gpn yn vdd sg13_hv_pmos w=120u l=0.4u
XP4 outp gpp yp vdd sg13_hv_pmos w=120u l=0.4u
XN3 outn gnn xn vss sg13_hv_nmos w=200u l=0.45u
XN4 outp gnp xp vss sg13_hv_nmos w=200u l=0.45u
XN1 xn vcmfb vss vss sg13_hv_nmos w=90u l=5u
XN2 xp vcmfb vss vss sg13_hv_nmos w=90u l=5u
XB5 gnp vcn fn1 vss sg13_hv_nmos w=10u l=0.45u
XB6 gnn vcn fn2 vss sg13_hv_nmos w=10u l=0.45u
XA5 gpp vpcp fp1 vdd sg13_hv_pmos w=10u l=0.4u
XA6 gpn vpcp fp2 vdd sg13_hv_pmos w=10u l=0.4u
.ends ota
"""

# NMOS cascode gates left on vcmo, so gnp and gnn reach only the boost's own drains
UNBOOSTED = CORE.replace("XN3 outn gnn xn", "XN3 outn vcmo xn").replace("XN4 outp gnp xp", "XN4 outp vcmo xp")


def gate(cell, name):
    return next(element.nodes[1] for element in cell.elements if element.name == name)


def test_split_loops_moves_every_probed_gate():
    print("splitting the probed gates of a boosted core")
    cell = read(CORE)["ota"]
    extra, unused = split_loops(cell)
    assert unused == []
    assert extra == ["vcmfb", "vcmfb_gate", "gnp", "gnp_gate", "gnn", "gnn_gate", "gpp", "gpp_gate", "gpn", "gpn_gate"]
    assert gate(cell, "XN4") == "gnp_gate" and gate(cell, "XP3") == "gpn_gate" and gate(cell, "XN1") == "vcmfb_gate"
    assert gate(cell, "XB5") == "vcn"


def test_split_loops_reports_a_boost_output_off_the_cascodes():
    print("splitting the probed gates with the NMOS cascodes on vcmo")
    cell = read(UNBOOSTED)["ota"]
    extra, unused = split_loops(cell)
    assert unused == ["gnp", "gnn"]
    assert "gnp_gate" in extra and "gnn_gate" in extra
    assert gate(cell, "XN4") == "vcmo" and gate(cell, "XP4") == "gpp_gate"
    assert ota_loop.open_nets("nmos boost", unused) == ["gnp", "gnn"]
    assert ota_loop.open_nets("pmos boost", unused) == []

    print("the open loop gets no injection, the others keep theirs")
    control = control_block("runs", {}, True, unused)
    assert "alter @vgnp[acmag] = 1" not in control and "nmos_boost" not in control
    assert "alter @vgpp[acmag] = 1" in control and "alter @vdp[acmag] = 1" in control


def test_op_attempt_counts_only_when_its_levels_pass():
    print("the pivot attempts of one case, each judged by the operating-point checks")
    control = control_block("runs", {}, True).splitlines()
    start = control.index("echo @case fast_x8_p2")
    case = control[start:control.index("if opok", start)]
    assert case.count("op") == 3
    assert case.count(f"let opok = {op_guard(0)}") == 3
    assert case.count("if opok = 0") == 2

    print("the guard of each output swing")
    guard = op_guard(0.5)
    assert "abs(v(xp) - v(vcmi)) lt 0.005" in guard and "abs(v(xn) - v(vcmi)) lt 0.005" in guard
    assert "abs((v(outp) + v(outn)) / 2 - v(vcmo)) lt 0.01" in guard
    assert "abs(v(outp) - v(outn) - (1)) lt 0.01" in guard
    assert "abs(v(outp) - v(outn) - (-1)) lt 0.01" in op_guard(-0.5)
    margins = control_block("runs", {}, False)
    assert f"let opok = {op_guard(0.5)}" in margins and f"let opok = {op_guard(-0.5)}" in margins

    print("the margin cases try the larger pivot first, the loop cases ngspice's defaults")
    first = [line for line in margins.splitlines() if line.startswith("echo @attempt 1 ")]
    assert first and all(line == "echo @attempt 1 pivrel 0.01 pivtol 1e-13" for line in first)
    assert "echo @attempt 1 pivrel 0.001 pivtol 1e-13" in control


@pytest.mark.parametrize("text, message", [
    (CORE.replace("XN1 xn vcmfb", "XN1 xn vbref").replace("XN2 xp vcmfb", "XN2 xp vbref"), "no net vcmfb"),
    (CORE.replace("XN1 xn vcmfb", "XN1 vss vcmfb").replace("XN2 xp vcmfb", "XN2 vss vcmfb"), "no MOS gate on vcmfb"),
    (CORE.replace("gpp", "gq"), "no net gpp"),
])
def test_split_loops_fails_on_a_missing_loop(text, message):
    print(f"splitting a core that fails with '{message}'")
    with pytest.raises(NetlistError, match=message):
        split_loops(read(text)["ota"])


def test_open_boost_loop_is_a_failed_figure(tmp_path, capsys, monkeypatch):
    print("reporting a p2 case whose NMOS boost loop is open")
    log = "@case fast_x8_p2\n" + "".join(f"@op {name} {value}\n" for name, value in
                                      [("xp", 1.6), ("xn", 1.6), ("outp", 1.2), ("outn", 1.2), ("vcmi", 1.6),
                                       ("vcmo", 1.2), ("r8", 3.3), ("vbref", 0.76)])

    def measured(folder, tag, loop):
        assert loop != "nmos boost"
        amplifier = two_pole(3e4, 1e3, 1e9) if loop == "differential" else None
        return FREQUENCY, two_pole(1e3, 1e3, 10e6), amplifier

    monkeypatch.setattr(ota_loop, "loop_gain", measured)
    ota_loop.report(tmp_path, log, {}, 3.3, ["gnp", "gnn"])
    printed = capsys.readouterr().out
    assert "dc_gain_db = 89.54  # fast x8 p2" in printed
    assert "boost_pm_deg = failed" in printed
    assert "gnp and gnn reach no main cascode gate" in printed
    assert printed.count("boost_pm_deg = ") == 2
