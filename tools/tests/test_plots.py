"""Tests of the datasheet plots"""

import struct
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(TOOLS))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import plots  # noqa: E402
from test_measure import ideal, logic_record, synthetic, wake_plan, write_table  # noqa: E402

HEADER = "* run at tt, 3.3 V, 27 C\n.temp 27\n.param vdd=3.3\n.param vddd=1.2\n"
OFFSETS = {
    "offset_x8_mv": [0.5, -0.3, 1.1, -0.9, 0.2, 0.0],
    "offset_x2_mv": [0.6, -0.2, 1.3, -1.0, 0.1, 0.4],
    "offset_x8_slow_mv": [0.4, -0.4, 0.9, -0.7, 0.3, -0.1],
    "offset_x2_slow_mv": [0.7, -0.5, 1.0, -0.8, 0.0, 0.2],
}


def png_size(path):
    """Width and height from a PNG's header."""
    data = path.read_bytes()[:24]
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def offset_run(root, count=6):
    for number in range(count):
        folder = root / "spec" / "offset" / f"tt_sample_{number + 1}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(HEADER)
        lines = [f"{name} = {values[number]:g}" for name, values in OFFSETS.items()]
        (folder / "post.log").write_text("# offset.dat: 10 conversions at 2 MS/s\n" + "\n".join(lines) + "\n")
    return root


def settle_run(root, printed_error):
    folder = root / "spec" / "settle" / "tt"
    folder.mkdir(parents=True)
    levels = [-0.11875] * 7 + [0.11875]
    record = synthetic(levels, [True] * 8, ideal)
    write_table(folder / "settle_x8.dat", record)
    write_table(folder / "settle_x8_long.dat", record)
    (folder / "run.sp").write_text(HEADER)
    (folder / "post.log").write_text(f"error_x8_pct_fs = {printed_error:g}\nerror_x2_pct_fs = 0\n")
    return root


def test_thd_spectrum_of_a_known_tone():
    print("a 29-cycle tone in 64 samples with a third harmonic at -60 dBc")
    phase = 2 * np.pi * 29 * np.arange(64) / 64
    values = 0.9 * np.sin(phase) + 0.9e-3 * np.sin(3 * phase)
    frequency, dbc, bins = plots.thd_spectrum(values, 29, 500e-9)
    assert frequency[1] == pytest.approx(31.25e3)
    assert dbc[29] == pytest.approx(0.0)
    assert bins == {2: 6, 3: 23, 4: 12, 5: 17}
    assert dbc[23] == pytest.approx(-60.0, abs=0.01)
    assert dbc[6] == pytest.approx(plots.FLOOR_DBC)


def test_a_missing_run_folder_fails_and_writes_nothing(tmp_path, capsys):
    print("a run folder that does not exist")
    out = tmp_path / "plots"
    assert plots.main([str(tmp_path / "absent"), "--out", str(out)]) == 1
    assert "no run folder" in capsys.readouterr().err
    (tmp_path / "empty").mkdir()
    assert plots.main([str(tmp_path / "empty"), "--out", str(out)]) == 1
    assert "no spec folder" in capsys.readouterr().err
    assert not out.exists()


def test_a_missing_bench_fails_before_any_plot_is_written(tmp_path, capsys):
    print("offset present, wake absent")
    out = tmp_path / "plots"
    offset_run(tmp_path / "run")
    assert plots.main([str(tmp_path / "run"), "--out", str(out), "--only", "offset", "wake"]) == 1
    assert "wake" in capsys.readouterr().err
    assert not out.exists()


def test_offset_histogram_is_small_and_of_the_right_size(tmp_path, capsys):
    print("six offset samples")
    out = tmp_path / "plots"
    assert plots.main([str(offset_run(tmp_path / "run")), "--out", str(out), "--only", "offset"]) == 0
    sigma = np.std(OFFSETS["offset_x8_mv"], ddof=1)
    assert f"x8, 2 MS/s: sigma {sigma:.3f} mV of 6 samples" in capsys.readouterr().out
    path = out / "offset.png"
    assert png_size(path) == (600, 400)
    assert path.stat().st_size < plots.MAX_BYTES


def test_titles_name_the_run_and_the_corner(tmp_path):
    print("offset and settle plots of a run named run N")
    run = settle_run(offset_run(tmp_path / "run"), 0.0)
    offset = plots.plot_offset(run, "tt", "run N")
    settle = plots.plot_settle(run, "tt", "run N")
    assert offset._suptitle.get_text().endswith("simulated at tt, 3.3 V, 27 C, run N")
    assert "simulated at tt, 3.3 V, 27 C, run N" in settle.axes[0].get_title()
    plots.plt.close("all")


def test_offset_sigma_must_match_the_run(tmp_path, capsys):
    print("values.csv holding another sigma than the samples give")
    run = offset_run(tmp_path / "run")
    (run / "spec" / "values.csv").write_text(
        'row,where,value,unit,netlist\noffset_x8,"tt, sigma of 6 samples",0.9,mV,schematic\n')
    assert plots.main([str(run), "--out", str(tmp_path / "plots"), "--only", "offset"]) == 1
    assert "offset_x8 sigma" in capsys.readouterr().err


def test_a_garbled_figure_fails(tmp_path, capsys):
    print("a sample whose post-processing failed")
    run = offset_run(tmp_path / "run")
    log = run / "spec" / "offset" / "tt_sample_3" / "post.log"
    log.write_text(log.read_text().replace("offset_x2_mv = 1.3", "offset_x2_mv = failed"))
    assert plots.main([str(run), "--out", str(tmp_path / "plots"), "--only", "offset"]) == 1
    assert "offset_x2_mv reads 'failed'" in capsys.readouterr().err


def test_too_few_offset_samples_fail(tmp_path):
    print("one offset sample")
    run = offset_run(tmp_path / "run", count=1)
    assert plots.main([str(run), "--out", str(tmp_path / "plots"), "--only", "offset"]) == 1


def test_settle_plot_checks_the_printed_figure(tmp_path, capsys):
    print("a settled step, printed once as settled and once as not")
    out = tmp_path / "plots"
    assert plots.main([str(settle_run(tmp_path / "good", 0.0)), "--out", str(out), "--only", "settle"]) == 0
    assert png_size(out / "settle.png") == (600, 400)
    assert plots.main([str(settle_run(tmp_path / "bad", 0.01)), "--out", str(out), "--only", "settle"]) == 1
    assert "x8 settling error" in capsys.readouterr().err


def test_post_arguments_come_from_the_run(tmp_path):
    print("a thd folder post-processed with a warm-up of 16")
    (tmp_path / "post.log.cmd").write_text("cd /repo && bash -e -o pipefail -c 'python3 tools/post.py thd --warmup 16'\n")
    args = plots.post_arguments(tmp_path, {"vdd": 3.3, "vddd": 1.2})
    assert (args.bench, args.warmup, args.points, args.cycles, args.vdd) == ("thd", 16, 64, 29, 3.3)
    (tmp_path / "post.log.cmd").write_text("cd /repo && bash -c 'python3 tools/post.py thd --warmup many'\n")
    with pytest.raises(plots.PlotError):
        plots.post_arguments(tmp_path, {"vdd": 3.3, "vddd": 1.2})


def test_conditions_come_from_the_deck_header(tmp_path):
    print("the header of a deck at tt")
    deck = tmp_path / "run.sp"
    deck.write_text(HEADER + ".param vicm=1.5\n")
    where = plots.conditions(deck)
    assert where == {"temp": 27.0, "vdd": 3.3, "vddd": 1.2}
    assert plots.describe("tt", where, "run N", ", vicm 1.5 V") == "tt, vicm 1.5 V, 3.3 V, 27 C, run N"
    deck.write_text(".temp 27\n")
    with pytest.raises(plots.PlotError):
        plots.conditions(deck)


def test_noise_density_must_be_whole(tmp_path):
    print("noise densities that are missing, short or negative")
    path = tmp_path / "noise_p2_density.txt"
    with pytest.raises(plots.PlotError):
        plots.read_density(path)
    frequency = np.logspace(0, 9, 181)
    np.savetxt(path, np.column_stack([frequency, 1e-8 / np.sqrt(frequency)]))
    assert len(plots.read_density(path)[0]) == 181
    np.savetxt(path, np.column_stack([frequency[:5], np.ones(5)]))
    with pytest.raises(plots.PlotError):
        plots.read_density(path)
    np.savetxt(path, np.column_stack([frequency, -np.ones(181)]))
    with pytest.raises(plots.PlotError):
        plots.read_density(path)


def wake_run(root, printed_error):
    folder = root / "spec" / "wake" / "tt"
    folder.mkdir(parents=True)
    plan, response, level = wake_plan({16: 1e-3})
    table = logic_record(plan, response, valid_at=16)
    table["v(vsig)"] = np.full_like(table["time"], level)
    write_table(folder / "wake.dat", table)
    (folder / "run.sp").write_text(HEADER)
    (folder / "post.log.cmd").write_text("cd /repo && bash -e -o pipefail -c 'python3 tools/post.py wake'\n")
    (folder / "post.log").write_text(f"error_pct_fs = {printed_error:g}\nvalid_delay_periods = 16\n")
    return root


def test_wake_plot_judges_the_record_as_the_run_did(tmp_path, capsys):
    print("a wake whose read 16, the one valid marks, is 1 mV off the later reads")
    out = tmp_path / "plots"
    assert plots.main([str(wake_run(tmp_path / "run", 0.05)), "--out", str(out), "--only", "wake"]) == 0
    assert "error 0.05 % FS from read 15" in capsys.readouterr().out
    assert png_size(out / "wake.png") == (600, 400)

    print("the same record against a log that printed twice the error")
    assert plots.main([str(wake_run(tmp_path / "other", 0.1)), "--out", str(out), "--only", "wake"]) == 1
    assert "wake error" in capsys.readouterr().err
