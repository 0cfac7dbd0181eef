import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from easystart_sizer import cli, solver

CASES = Path(__file__).parent / "cases" / "solver"
RUN = Path("spec") / "integrator" / "tt_1v20_27c"


def sign_off_run(folder, recorded="klu"):
    """A sign-off run folder holding the rc deck and, unless recorded is None, a recorded run of it."""
    run = folder / RUN
    run.mkdir(parents=True)
    for path in (CASES / "rc").iterdir():
        shutil.copy(path, run)
    if recorded:
        for path in (CASES / recorded).iterdir():
            shutil.copy(path, run)
    (folder / "spice").mkdir()
    (folder / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    return run


@pytest.fixture
def runs(tmp_path):
    """The recorded KLU run and its rerun with the default solver."""
    rerun = tmp_path / "rerun"
    shutil.copytree(CASES / "default", rerun)
    return sign_off_run(tmp_path / "signoff"), rerun


def set_figure(path, name, value):
    """Print a figure as value, or drop its line where value is None."""
    line = "" if value is None else f"{name} = {value}\n"
    text, count = re.subn(rf"^{name} = .*\n", line, path.read_text(), flags=re.MULTILINE)
    path.write_text(text if count else text + line)


def compared(reference, rerun):
    return {row[0]: row for row in solver.figure_rows(reference, rerun) + solver.waveform_rows(reference, rerun)}


def fake_rerun(monkeypatch, log_line=""):
    """ngspice and the post script replaced by copies of the recorded rerun."""
    calls = []

    def ngspice(folder, spice_folder):
        calls.append((folder / "run.sp").read_text())
        for path in (CASES / "default").iterdir():
            if path.name != "post.log":
                shutil.copy(path, folder)
        with open(folder / "run.log", "a") as log:
            log.write(log_line)
        return 1.5

    def post(folder, settle_band, settle_fine_band):
        assert (settle_band, settle_fine_band) == ("0.001", "0.0001")
        shutil.copy(CASES / "default" / "post.log", folder)

    monkeypatch.setattr(solver, "run_ngspice", ngspice)
    monkeypatch.setattr(solver, "run_post", post)
    return calls


def test_recorded_rerun_agrees(runs):
    rows = compared(*runs)
    assert all(row[-1] for row in rows.values())
    assert list(rows)[:3] == ["run.log out_v", "run.log i_load_ua", "post.log settle_ns"]
    assert rows["post.log settle_ns"][3] == pytest.approx(0.0006)
    # the rerun's samples fall between the KLU run's, which is interpolated there
    assert rows["integrator_step_1.txt value 1 at 200.0 ns"][3] == pytest.approx(1e-5)


@pytest.mark.parametrize("log, name, value, met", [
    ("post.log", "settle_ns", 37.0145, True), ("post.log", "settle_ns", 37.0147, False),
    ("post.log", "settle_ns", 36.9147, True), ("post.log", "settle_ns", 36.9145, False),
    ("run.log", "out_v", 0.100049, True), ("run.log", "out_v", 0.100051, False),
    ("run.log", "out_v", 0.099951, True), ("run.log", "out_v", 0.099949, False),
    ("run.log", "i_load_ua", 10.049, True), ("run.log", "i_load_ua", 9.949, False),
    ("post.log", "settle_worst_step", 2, False), ("post.log", "steps", 3, False),
])
def test_figure_just_past_its_tolerance_misses(runs, log, name, value, met):
    reference, rerun = runs
    set_figure(rerun / log, name, value)
    assert compared(reference, rerun)[f"{log} {name}"][-1] is met


@pytest.mark.parametrize("offset, met", [(0.049e-3, True), (0.051e-3, False), (-0.051e-3, False)])
def test_waveform_just_past_its_tolerance_misses(runs, offset, met):
    reference, rerun = runs
    path = rerun / "integrator_step_2.txt"
    data = np.loadtxt(path)
    data[5, 1] += offset
    np.savetxt(path, data, fmt="%.10e")
    row = compared(reference, rerun)["integrator_step_2.txt value 1 at 350.0 ns"]
    assert row[3] == pytest.approx(offset) and row[-1] is met


def test_interpolation_follows_a_smooth_bend_between_samples():
    # a common mode settling with an 8 ns time constant, sampled 2 ns apart, read between the samples
    time = np.arange(0, 40e-9, 2e-9)
    wave = 0.655 - 0.03 * np.exp(-time / 8e-9)
    # the first and last intervals have one neighbour each and take the straight line
    between = time[1:-2] + 1e-9
    truth = 0.655 - 0.03 * np.exp(-between / 8e-9)
    assert np.max(np.abs(np.interp(between, time, wave) - truth)) > solver.WAVEFORM_TOLERANCE
    assert np.max(np.abs(solver.interpolate(time, wave, between) - truth)) < 0.1 * solver.WAVEFORM_TOLERANCE


def test_interpolation_is_exact_on_a_quadratic_and_on_phase_corners():
    time = np.array([0.0, 1.0, 1.5, 3.5, 4.0, 7.0])
    at = np.linspace(1.0, 4.0, 13)
    assert solver.interpolate(time, 2 * time**2 - time + 1, at) == pytest.approx(2 * at**2 - at + 1)
    # a phase: low, a 1 ns edge, one long high interval, a fall; every corner on a sample
    time = np.array([0.0, 100.0, 101.0, 150.0, 300.0, 301.0, 400.0])
    phase = np.array([0.0, 0.0, 1.2, 1.2, 1.2, 0.0, 0.0])
    at = np.linspace(0.0, 400.0, 801)
    assert solver.interpolate(time, phase, at) == pytest.approx(np.interp(at, time, phase), abs=1e-12)


@pytest.mark.parametrize("ratio, bent", [(1.99, True), (2.01, False), (1 / 1.99, True), (1 / 2.01, False), (-1.0, False)])
def test_interpolation_bends_only_where_both_neighbours_agree_within_the_factor(ratio, bent):
    # even samples whose second divided differences are 1 at the middle interval's start and ratio at its end
    time = np.arange(5.0)
    values = np.array([0.0, 0.0, 2.0, 4.0 + 2 * ratio, 4.0 + 2 * ratio])
    at = np.array([1.5])
    straight = np.interp(at, time, values)
    expected = straight - (1.0 + ratio) / 2 * 0.25 if bent else straight
    assert solver.interpolate(time, values, at) == pytest.approx(expected)


BEND = CASES / "bend"


def test_settling_bend_between_samples_agrees():
    # KLU and the default solver sampled the common mode's settling 2 ns apart at different times
    assert solver.waveform_row("integrator_step_2.txt", BEND / "klu", BEND / "default")[-1] is True
    klu = solver.read_waveforms(BEND / "klu" / "integrator_step_2.txt")
    default = solver.read_waveforms(BEND / "default" / "integrator_step_2.txt")
    bent = solver.interpolate(klu["time"], klu["value 5"], default["time"])
    straight = np.interp(default["time"], klu["time"], klu["value 5"])
    assert np.max(np.abs(default["value 5"] - bent)) < 1e-5
    assert np.max(np.abs(default["value 5"] - straight)) > solver.WAVEFORM_TOLERANCE


@pytest.mark.parametrize("offset, met", [(0.043e-3, True), (0.051e-3, False), (-0.051e-3, False)])
def test_settling_bend_just_past_its_tolerance_misses(tmp_path, offset, met):
    path = tmp_path / "integrator_step_2.txt"
    data = np.loadtxt(BEND / "default" / "integrator_step_2.txt")
    data[:, 9] += offset
    np.savetxt(path, data, fmt="%.10e")
    row = solver.waveform_row("integrator_step_2.txt", BEND / "klu", tmp_path)
    assert row[-1] is met


@pytest.mark.parametrize("side, name, value", [
    ("rerun", "settle_2_ns", None), ("reference", "settle_fine_ns", None), ("rerun", "extra_ns", 1.0),
])
def test_figure_printed_by_one_run_only_misses(runs, side, name, value):
    reference, rerun = runs
    set_figure(dict(reference=reference, rerun=rerun)[side] / "post.log", name, value)
    row = compared(reference, rerun)[f"post.log {name}"]
    assert None in row[1:3] and row[-1] is False


def test_figure_of_unknown_kind_misses(runs):
    for folder in runs:
        set_figure(folder / "post.log", "gain_pct", 3)
    row = compared(*runs)["post.log gain_pct"]
    assert row[4] is None and row[-1] is False
    assert re.search(r"post.log gain_pct .* none  MISS", solver.table([row]))


@pytest.mark.parametrize("side, name", [("rerun", "integrator_step_2.txt"), ("reference", "integrator_step_2.txt"),
                                        ("rerun", "integrator_step_3.txt")])
def test_waveform_file_on_one_side_only_misses(runs, side, name):
    reference, rerun = runs
    folder = dict(reference=reference, rerun=rerun)[side]
    if (folder / name).exists():
        (folder / name).unlink()
    else:
        shutil.copy(folder / "integrator_step_1.txt", folder / name)
    rows = [row for label, row in compared(reference, rerun).items() if label.startswith(f"{name} missing")]
    assert len(rows) == 1 and rows[0][-1] is False


@pytest.mark.parametrize("file, old, new, message", [
    ("post.log", "settle_ns = 36.9652", "settle_ns = 36.96x", r"post.log:1: settle_ns is not a finite number"),
    ("post.log", "settle_ns = 36.9652", "settle_ns = nan", r"settle_ns is not a finite number"),
    ("run.log", "out_v = 0.100004", "out_v = inf", r"out_v is not a finite number"),
    ("run.log", "i_load_ua = 10.0003", "i_load_ua = 10.0003\ni_load_ua = 10.1", r"printed as both"),
    ("integrator_step_1.txt", " 2.0000000000e-07  1.0001", " 2.0000000000e-07  1.0O01", r"not a row of numbers"),
    ("integrator_step_1.txt", " 3.5000000000e-07  1.0000000000e-01", " 3.5000000000e-07 ", r"7 values, expected 8"),
    ("integrator_step_2.txt", "-1.0001000000e-01", "nan", r"not finite"),
])
def test_garbled_line_fails(runs, file, old, new, message):
    reference, rerun = runs
    text = (rerun / file).read_text()
    assert old in text
    (rerun / file).write_text(text.replace(old, new, 1))
    with pytest.raises(solver.SolverError, match=message):
        compared(reference, rerun)


def test_rerun_strips_klu_and_compares(tmp_path, monkeypatch):
    calls = fake_rerun(monkeypatch)
    sign_off_run(tmp_path / "signoff")
    figures, waveforms, seconds = solver.run(tmp_path / "signoff", tmp_path / "out")
    assert ".option seed=1\n" in calls[0] and "klu" not in calls[0].lower()
    assert len(figures) == 14 and len(waveforms) == 2 and seconds == 1.5
    assert all(row[-1] for row in figures + waveforms)


def test_rerun_starts_from_an_empty_folder(tmp_path, monkeypatch):
    fake_rerun(monkeypatch)
    sign_off_run(tmp_path / "signoff")
    (tmp_path / "out").mkdir()
    shutil.copy(CASES / "default" / "integrator_step_1.txt", tmp_path / "out" / "integrator_step_3.txt")
    _, waveforms, _ = solver.run(tmp_path / "signoff", tmp_path / "out")
    assert len(waveforms) == 2


@pytest.mark.parametrize("change, message", [
    ("no run", r"no integrator run at tt_1v20_27c"),
    ("no spiceinit", r"no spice/.spiceinit"),
    ("no klu", r"no .option line asks for klu"),
    ("no band", r"exactly one value of .param settle_fine_band, found none"),
    ("out inside", r"overlaps the sign-off run"),
])
def test_run_that_cannot_be_rerun_fails(tmp_path, monkeypatch, change, message):
    calls = fake_rerun(monkeypatch)
    folder = tmp_path / "signoff"
    run = sign_off_run(folder)
    out = tmp_path / "out"
    deck = (run / "run.sp").read_text()
    if change == "no run":
        shutil.rmtree(folder / "spec")
    elif change == "no spiceinit":
        (folder / "spice" / ".spiceinit").unlink()
    elif change == "no klu":
        (run / "run.sp").write_text(deck.replace(".option seed=1 klu", ".option seed=1"))
    elif change == "no band":
        (run / "run.sp").write_text(deck.replace(".param settle_fine_band=0.0001\n", ""))
    else:
        out = folder / "solver"
    with pytest.raises(solver.SolverError, match=message):
        solver.run(folder, out)
    assert not calls


@pytest.mark.parametrize("line, message", [
    ("Error: unknown subckt: xup up out_up rc\n", r"ngspice reported an error \(Error: unknown subckt"),
    ("Using KLU as Direct Linear Solver\n", r"used KLU all the same"),
])
def test_rerun_log_with_an_error_or_klu_fails(tmp_path, monkeypatch, line, message):
    fake_rerun(monkeypatch, line)
    sign_off_run(tmp_path / "signoff")
    with pytest.raises(solver.SolverError, match=message):
        solver.run(tmp_path / "signoff", tmp_path / "out")


def test_command_reports_and_exits_1_on_a_miss(tmp_path, monkeypatch, capsys):
    fake_rerun(monkeypatch)
    run = sign_off_run(tmp_path / "signoff")
    arguments = ["solver", str(tmp_path / "signoff"), "--out", str(tmp_path / "out")]
    assert cli.main(arguments) == 0
    output = capsys.readouterr().out
    assert "all 14 figures and 2 waveforms agree" in output and "default solver 1.5 s CPU" in output

    set_figure(run / "post.log", "settle_ns", 36.9)
    assert cli.main(arguments) == 1
    captured = capsys.readouterr()
    assert re.search(r"post.log settle_ns .*  MISS", captured.out) and "1 of 16" in captured.err

    shutil.rmtree(tmp_path / "signoff")
    assert cli.main(arguments) == 1
    assert "no integrator run" in capsys.readouterr().err


def test_ngspice_failure_fails(tmp_path):
    run = sign_off_run(tmp_path / "signoff", recorded=None)
    deck = (run / "run.sp").read_text()
    (run / "run.sp").write_text(deck.replace("xdown down out_down rc", "xdown down out_down no_such_cell"))
    with pytest.raises(solver.SolverError, match=r"ngspice (exited with code|reported an error)"):
        solver.run(tmp_path / "signoff", tmp_path / "out")


def test_ngspice_time_out_fails(tmp_path):
    run = sign_off_run(tmp_path / "signoff", recorded=None)
    with pytest.raises(solver.SolverError, match=r"ngspice on .* did not finish"):
        solver.run_ngspice(run, tmp_path / "signoff" / "spice", timeout=1e-3)


def test_rc_deck_rerun_without_klu_agrees(tmp_path):
    folder = tmp_path / "signoff"
    run = sign_off_run(folder, recorded=None)
    solver.run_ngspice(run, folder / "spice")
    solver.run_post(run, "0.001", "0.0001")
    assert "Using KLU" in (run / "run.log").read_text()

    figures, waveforms, seconds = solver.run(folder, tmp_path / "out")
    assert "Using SPARSE" in (tmp_path / "out" / "run.log").read_text()
    assert [row[0] for row in figures][:2] == ["run.log out_v", "run.log i_load_ua"]
    assert len(figures) == 18 and len(waveforms) == 2 and seconds >= 0
    assert all(row[-1] for row in figures + waveforms)
