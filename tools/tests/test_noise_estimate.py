"""Tests of the noise estimate"""

import math
import re
import runpy
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "noise_estimate.py"

UNIT = 100e-15
CSUM = 1.5e-12
KELVIN = 300.0
GOOD_OP = "1e-4 -2e-4 1.5e-3 3e-4 3.3"

RUN_LOG = """# op check p2: printed for the reader, not read by the script
@op p2 {p2}
@kelvin {kelvin}
@unit {unit}
@op p1 {p1}
@csum {csum}
"""

# print all: a device sum (scaled, with sources under it), its sources and the total
NOISE_P2 = """inoise_total = 4.0000000000e+02
inoise_total_n.xota.x0.nsg13_hv_pmos = 3.0000000000e+02
onoise_total = 5.0000000000e-05
onoise_total_n.xota.x0.nsg13_hv_pmos = 1.2345000000e+05
onoise_total_n.xota.x0.nsg13_hv_pmos_idid = 3.0000000000e-05
onoise_total_n.xota.x0.nsg13_hv_pmos_flicker = 0.0000000000e+00
onoise_total_n.xota.x0.nsg13_hv_pmos_ibd = 4.0000000000e-05
"""

NOISE_P1 = """onoise_total = 1.0000000000e-04
onoise_total_n.xota.x2.nsg13_hv_pmos = 2.0000000000e+05
onoise_total_n.xota.x2.nsg13_hv_pmos_idid = 6.0000000000e-05
onoise_total_n.xcap.xs5.nsg13_hv_nmos = 3.0000000000e+05
onoise_total_n.xcap.xs5.nsg13_hv_nmos_idid = 8.0000000000e-05
"""


def write_run(folder, p2=GOOD_OP, p1=GOOD_OP, noise_p2=NOISE_P2, noise_p1=NOISE_P1, drop=None):
    log = RUN_LOG.format(p2=p2, p1=p1, kelvin=KELVIN, unit=UNIT, csum=CSUM)
    if drop:
        log = "".join(line for line in log.splitlines(keepends=True) if not line.startswith(drop))
    (folder / "run.log").write_text(log)
    (folder / "noise_p2.txt").write_text(noise_p2)
    (folder / "noise_p1.txt").write_text(noise_p1)


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit) as done:
        runpy.run_path(str(SCRIPT), run_name="__main__")
    output = capsys.readouterr().out
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", output))
    return done.value.code, output, figures


def test_known_answer(tmp_path, monkeypatch, capsys):
    print("synthetic run with Cs = 800 fF, Cf = 100 fF, 1.5 pF summing node at 300 K")
    write_run(tmp_path)
    code, output, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0, output

    # amplifier 30 uV less the 40 uV of leakage, p1 share 60 uV, both through Cf/Cs
    amp = 30e-6 / 8
    p1 = 60e-6 / 8
    ktc = math.sqrt(2 * 1.380649e-23 * KELVIN * CSUM) / (8 * UNIT)
    assert float(figures["amp_uv"]) == pytest.approx(amp * 1e6, abs=1e-3)
    assert float(figures["p1_uv"]) == pytest.approx(p1 * 1e6, abs=1e-3)
    assert float(figures["kt_c_uv"]) == pytest.approx(ktc * 1e6, abs=1e-3)
    assert float(figures["input_noise_uv"]) == pytest.approx(math.hypot(amp, p1, ktc) * 1e6, abs=1e-3)
    assert "leakage shot noise 40.0 uV" in output


def test_failed_operating_point(tmp_path, monkeypatch, capsys):
    print("p1 summing node 20 mV off vcmi")
    write_run(tmp_path, p1="2e-2 0 0 0 3.3")
    code, output, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "p1 xp-vcmi 20.00 mV" in output
    assert figures == dict.fromkeys(("kt_c_uv", "amp_uv", "p1_uv", "input_noise_uv"), "failed")


def test_latch_in_x2(tmp_path, monkeypatch, capsys):
    print("p2 range latch low")
    write_run(tmp_path, p2="0 0 0 0 0.1")
    code, output, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "range latch not in x8" in output and figures["input_noise_uv"] == "failed"


@pytest.mark.parametrize("case", ["missing file", "missing csum", "empty op check", "garbled line", "sources short of the total"])
def test_unreadable_run_fails(case, tmp_path, monkeypatch, capsys):
    print(f"run folder with {case}")
    if case == "missing file":
        write_run(tmp_path)
        (tmp_path / "noise_p1.txt").unlink()
        reason = "noise_p1.txt was not written"
    elif case == "missing csum":
        write_run(tmp_path, drop="@csum")
        reason = "no @csum line"
    elif case == "empty op check":
        write_run(tmp_path, p1="")
        reason = "holds 0 values"
    elif case == "garbled line":
        write_run(tmp_path, noise_p2=NOISE_P2 + "onoise_total_n.xota.x4.nsg13_hv_nmos_idid 1e-6\n")
        reason = "unread line"
    else:
        write_run(tmp_path, noise_p2=NOISE_P2.replace("onoise_total = 5.0", "onoise_total = 6.0"))
        reason = "the sources add up to"
    code, output, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "cannot run" in output and reason in output, output
    assert not figures
