import math
from pathlib import Path

import numpy as np
import pytest

from easystart_sizer import recovery

CASES = Path(__file__).parent / "cases" / "recovery"
LEVEL = 0.6
PUSH_AT = 100e-9
WIDTH = 2e-9
EDGE = 0.2e-9
END = 600e-9
PUSH = 0.085


def run_with(push=PUSH, tau=12e-9, sample=0.25e-9, time=None, drift=0.0, dip=0.0):
    """A push that lifts the common mode linearly over WIDTH and lets it fall back as a single pole.

    drift is the common mode's fall over the 50 ns before the push; dip adds a dent of that share of the push
    on the far side of the final level, 150 ns after the push.
    """
    if time is None:
        time = np.arange(0, END + sample / 2, sample)
    sign = math.copysign(1, push)
    marker = sign * np.interp(time, [0, PUSH_AT, PUSH_AT + EDGE, PUSH_AT + WIDTH - EDGE, PUSH_AT + WIDTH, END],
                              [0, 0, 1, 1, 0, 0])
    cm = np.full_like(time, LEVEL)
    cm += drift * np.clip((PUSH_AT - time) / 50e-9, 0, None)
    rising = (time > PUSH_AT) & (time <= PUSH_AT + WIDTH)
    cm[rising] += push * (time[rising] - PUSH_AT) / WIDTH
    falling = time > PUSH_AT + WIDTH
    cm[falling] += push * np.exp(-(time[falling] - PUSH_AT - WIDTH) / tau)
    cm -= dip * push * np.exp(-(((time - PUSH_AT - 150e-9) / 5e-9) ** 2))
    return {"time": time, "cm": cm, "push": marker, "vdiff": np.zeros_like(time)}


def single_pole(recovered):
    """Time constant that brings the common mode back within the band a given time after the push starts."""
    return (recovered - WIDTH) / math.log(1 / recovery.BAND)


def results(*runs):
    return recovery.figures(list(runs))


def test_single_pole_by_hand():
    found = results(run_with(tau=12e-9))
    assert found["recovery_ns"] == pytest.approx((WIDTH + 12e-9 * math.log(1 / recovery.BAND)) * 1e9, abs=0.1)
    assert found["push_1_mv"] == pytest.approx(PUSH * 1e3, rel=1e-3)
    assert found["overshoot_pct"] == pytest.approx(0, abs=1e-9)
    assert found["moving_starts"] == 0 and found["unrecovered_pushes"] == 0


@pytest.mark.parametrize("recovered", [68.5e-9, 67.5e-9])
def test_recovery_just_past_and_just_inside_68_ns(recovered):
    found = results(run_with(tau=single_pole(recovered)))
    assert (found["recovery_ns"] > 68) == (recovered > 68e-9)
    assert found["recovery_ns"] == pytest.approx(recovered * 1e9, abs=0.1)


def test_push_down_reads_as_the_push_up():
    up = results(run_with(push=PUSH))
    down = results(run_with(push=-PUSH))
    assert down["push_1_mv"] == pytest.approx(-PUSH * 1e3, rel=1e-3)
    assert down["recovery_ns"] == pytest.approx(up["recovery_ns"], abs=1e-6)


@pytest.mark.parametrize("first, second", [(15e-9, 10e-9), (10e-9, 15e-9)])
def test_worst_push_in_either_order(first, second):
    found = results(run_with(tau=first), run_with(push=-PUSH, tau=second))
    worst = 1 if first > second else 2
    assert found["recovery_worst_push"] == worst
    assert found["recovery_ns"] == found[f"recovery_{worst}_ns"]
    assert found["recovery_ns"] == pytest.approx((WIDTH + 15e-9 * math.log(1 / recovery.BAND)) * 1e9, abs=0.1)


@pytest.mark.parametrize("first, second", [(0.02, 0.05), (0.05, 0.02)])
def test_largest_overshoot_in_either_order(first, second):
    found = results(run_with(dip=first), run_with(push=-PUSH, dip=second))
    assert found["overshoot_pct"] == pytest.approx(5, rel=0.01)
    assert found["overshoot_1_pct"] == pytest.approx(first * 100, rel=0.01)


def test_dip_past_the_band_holds_the_recovery_back():
    found = results(run_with(dip=0.02))
    assert found["recovery_ns"] > 150


def test_common_mode_that_never_comes_back_has_no_value():
    run = run_with()
    late = run["time"] > END - 30e-9
    run["cm"][late] += 0.02 * PUSH
    found = results(run, run_with())
    assert found["unrecovered_pushes"] == 1
    assert "recovery_ns" not in found and "recovery_1_ns" not in found
    assert "recovery_2_ns" in found


@pytest.mark.parametrize("drift", [1.05e-3, -1.05e-3, 0.95e-3])
def test_push_from_a_moving_common_mode_has_no_value(drift):
    found = results(run_with(drift=drift))
    moving = abs(drift) > 1e-3
    assert found["start_drift_mv"] == pytest.approx(abs(drift) * 1e3, rel=1e-3)
    assert found["moving_starts"] == int(moving)
    assert ("recovery_ns" in found) != moving


def test_push_too_small_fails():
    with pytest.raises(recovery.RecoveryError, match="push 1: the push moves the common mode by"):
        results(run_with(push=0.005))


def test_run_without_a_push_fails():
    run = run_with()
    run["push"] = np.zeros_like(run["time"])
    with pytest.raises(recovery.RecoveryError, match="never reaches 0.5"):
        results(run)


def test_run_that_ends_too_soon_fails():
    run = run_with()
    kept = run["time"] <= PUSH_AT + 80e-9
    with pytest.raises(recovery.RecoveryError, match="too soon"):
        results({name: values[kept] for name, values in run.items()})


def test_missing_run_fails(tmp_path):
    with pytest.raises(recovery.RecoveryError, match="no such recorded run"):
        recovery.read_run(tmp_path / recovery.PUSH.format(1))


@pytest.mark.parametrize("rows, message", [
    ([[0, 1] * 3, [1e-9, 1] * 3, [2e-9, "x"] + [1] * 4], "not a row of numbers"),
    ([[0, 1] * 3, [1e-9, 1] * 2, [2e-9, 1] * 3], "4 values, expected 6"),
    ([[0, 1] * 3, [1e-9, 1] * 3, [2e-9, "nan"] + [1] * 4], "not finite"),
])
def test_garbled_run_fails(tmp_path, rows, message):
    path = tmp_path / recovery.PUSH.format(1)
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    with pytest.raises(recovery.RecoveryError, match=message):
        recovery.read_run(path)


def test_command_fails_without_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert recovery.main() == 1
    assert "recovery_1.txt missing" in capsys.readouterr().err


def recorded_files(cases):
    """Text of a recorded case: fine samples around the push, 5 ns apart elsewhere."""
    grid = np.concatenate([np.arange(0, END, 5e-9), np.arange(PUSH_AT - 2e-9, PUSH_AT + 150e-9, 0.25e-9), [END]])
    grid = np.unique(np.round(grid / 1e-13).astype(np.int64)) * 1e-13
    texts = {}
    for number, (push, tau, about) in enumerate(cases, start=1):
        run = run_with(push=push, tau=tau, time=grid)
        if about.startswith("never"):
            run["cm"][grid > END - 30e-9] += 0.02 * push
        rows = [
            " ".join(f"{run['time'][index]:.8e} {run[name][index]:.8e}" for name in recovery.COLUMNS)
            for index in range(len(grid))
        ]
        note = (f"# synthetic push in wrdata layout (cm push vdiff), written by tests/test_recovery.py: {push * 1e3:+.0f} mV,"
                f" a single pole of tau = {tau * 1e9:.0f} ns, {about}")
        texts[recovery.PUSH.format(number)] = "\n".join([note] + rows) + "\n"
    return texts


RECORDED = {
    "up_and_down": [(PUSH, 12e-9, "back within the band"), (-PUSH, 15e-9, "back within the band")],
    "never_recovers": [(PUSH, 12e-9, "back within the band"),
                       (-PUSH, 12e-9, "never back: 2% of the push away again in the last 30 ns")],
}


@pytest.mark.parametrize("name", sorted(RECORDED))
def test_recorded_case_matches_its_generator(name):
    for file_name, text in recorded_files(RECORDED[name]).items():
        assert (CASES / name / file_name).read_text() == text


def printed(monkeypatch, capsys, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / name))
    assert recovery.main() == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_recorded_pushes_print_figures(monkeypatch, capsys):
    found = printed(monkeypatch, capsys, "up_and_down")
    assert found["pushes"] == "2" and found["recovery_worst_push"] == "2"
    assert float(found["recovery_ns"]) == pytest.approx(2 + 15 * math.log(1 / recovery.BAND), abs=0.2)
    assert float(found["push_2_mv"]) == pytest.approx(-85, rel=1e-3)


def test_recorded_push_that_never_recovers_prints_no_recovery(monkeypatch, capsys):
    found = printed(monkeypatch, capsys, "never_recovers")
    assert found["unrecovered_pushes"] == "1"
    assert "recovery_ns" not in found and "recovery_2_ns" not in found
    assert "recovery_1_ns" in found
