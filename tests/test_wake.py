from pathlib import Path

import numpy as np
import pytest

from easystart_sizer import wake

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.2
CURRENT = 36e-6
COMMON_MODE = 0.6
LIVE = {"nbias": 0.3, "pbias": 0.78, "pcas": 0.45, "nref": 0.4, "nstart": 0.73}


def run_with(windows, end=None, step=5e-9):
    """A cycled run whose current and lines reach their live values a given time after each on edge."""
    end = end or windows[-1][1] + 0.1e-6
    time = np.arange(0, end + step / 2, step)
    run = {"time": time, "en": np.zeros_like(time), "vdd": np.full_like(time, SUPPLY)}
    run["i_vdd"] = np.zeros_like(time)
    run["out_cm"] = np.zeros_like(time)
    for line in wake.LINES:
        run[line] = np.zeros_like(time)
    for start, stop, settle in windows:
        on = (time >= start) & (time <= stop)
        run["en"][on] = SUPPLY
        late = on & (time >= start + settle)
        run["i_vdd"][on] = 0.5 * CURRENT
        run["i_vdd"][late] = CURRENT
        run["out_cm"][late] = COMMON_MODE
        for line, value in LIVE.items():
            run[line][late] = value
    return run


def reference_run():
    time = np.linspace(0, 4e-6, 401)
    run = {"time": time, "en": np.full_like(time, SUPPLY), "vdd": np.full_like(time, SUPPLY),
           "i_vdd": np.full_like(time, CURRENT), "out_cm": np.full_like(time, COMMON_MODE)}
    for line, value in LIVE.items():
        run[line] = np.full_like(time, value)
    return run


def results(cycled, partial=None):
    partial = partial or run_with([(0, 2.5e-6, 0.3e-6)])
    return wake.figures(reference_run(), cycled, [partial], 0.01, 27)


def test_recorded_run_that_never_starts_is_stuck_every_cycle():
    folder = CASES / "wake_stuck"
    found = wake.figures(
        wake.read_run(folder / wake.REFERENCE), wake.read_run(folder / wake.CYCLED),
        [wake.read_run(folder / wake.PARTIAL.format(1))], 0.01, 27,
    )
    assert found["cycles"] == 4
    assert found["stuck_cycles"] == 4
    assert found["unsettled_cycles"] == 4
    assert found["t_wake_us"] > 2


@pytest.mark.parametrize("settle, passes", [(1.99e-6, True), (2.01e-6, False)])
def test_wake_just_inside_and_just_past_two_microseconds(settle, passes):
    found = results(run_with([(0.1e-6, 2.6e-6, settle)]))
    assert (found["t_wake_us"] <= 2) == passes
    assert found["t_wake_us"] == pytest.approx(settle * 1e6, abs=0.006)


@pytest.mark.parametrize("order", [(0.5e-6, 1.2e-6), (1.2e-6, 0.5e-6)])
def test_worst_cycle_in_either_order(order):
    first, second = order
    found = results(run_with([(0.1e-6, 2.6e-6, first), (2.8e-6, 5.3e-6, second)]))
    assert found["t_wake_us"] == pytest.approx(1.2, abs=0.006)
    assert found["worst_cycle"] == (1 if first > second else 2)
    assert found["stuck_cycles"] == 0


def test_worst_partial_in_either_order():
    slow = run_with([(0, 2.5e-6, 1.1e-6)])
    quick = run_with([(0, 2.5e-6, 0.2e-6)])
    cycled = run_with([(0.1e-6, 2.6e-6, 0.4e-6)])
    for partials, worst in (([slow, quick], 1), ([quick, slow], 2)):
        found = wake.figures(reference_run(), cycled, partials, 0.01, 27)
        assert found["t_wake_partial_us"] == pytest.approx(1.1, abs=0.006)
        assert found["worst_partial"] == worst


def test_line_still_moving_holds_the_wake_time():
    cycled = run_with([(0.1e-6, 2.6e-6, 0.4e-6)])
    late = (cycled["time"] >= 0.5e-6) & (cycled["time"] < 1.5e-6)
    cycled["pcas"][late] = LIVE["pcas"] + 1e-3
    assert results(cycled)["t_wake_us"] == pytest.approx(1.4, abs=0.006)


def test_current_under_a_tenth_is_stuck_and_unsettled():
    cycled = run_with([(0.1e-6, 2.6e-6, 0.4e-6), (2.8e-6, 5.3e-6, 0.4e-6)])
    second = cycled["time"] >= 2.8e-6
    cycled["i_vdd"][second] = 0.09 * CURRENT
    found = results(cycled)
    assert found["stuck_cycles"] == 1
    assert found["unsettled_cycles"] == 1
    assert found["t_wake_us"] > 2


def test_short_on_time_is_refused():
    with pytest.raises(wake.WakeError, match="under 2.1 us"):
        results(run_with([(0.1e-6, 2.0e-6, 0.4e-6)]))


def test_reference_without_current_fails():
    reference = reference_run()
    reference["i_vdd"][:] = 0
    with pytest.raises(wake.WakeError, match="reference run ends"):
        wake.figures(reference, run_with([(0.1e-6, 2.6e-6, 0.4e-6)]), [reference], 0.01, 27)


def test_missing_run_fails(tmp_path):
    with pytest.raises(wake.WakeError, match="no such recorded run"):
        wake.read_run(tmp_path / wake.CYCLED)


@pytest.mark.parametrize("rows, message", [
    ([[0, 1] * 9, [1e-9, 1] * 9, [2e-9, "x"] + [1] * 16], "not a row of numbers"),
    ([[0, 1] * 9, [1e-9, 1] * 8, [2e-9, 1] * 9], "16 values, expected 18"),
    ([[0, 1] * 9, [2e-9, 1] * 9, [1e-9, 1] * 9], "time does not rise"),
    ([[0, 1] * 9, [1e-9, 1] * 9], "too few"),
])
def test_garbled_run_fails(tmp_path, rows, message):
    path = tmp_path / wake.CYCLED
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    with pytest.raises(wake.WakeError, match=message):
        wake.read_run(path)


def test_command_fails_without_band(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "wake_stuck"))
    monkeypatch.delenv("SIGNOFF_WAKE_BAND", raising=False)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert wake.main() == 1
    assert "SIGNOFF_WAKE_BAND is not set" in capsys.readouterr().err


def test_command_prints_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "wake_stuck"))
    monkeypatch.setenv("SIGNOFF_WAKE_BAND", "0.01")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert wake.main() == 0
    printed = capsys.readouterr().out
    assert "stuck_cycles = 4" in printed
    assert "t_wake_us = " in printed
