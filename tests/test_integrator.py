import math
from pathlib import Path

import numpy as np
import pytest

from easystart_sizer import integrator, recorded

CASES = Path(__file__).parent / "cases" / "integrator"
SUPPLY = 1.2
T_INT = 200e-9
GAP = 10e-9
HOLD = 1.5e-6
LIGHT = 0.6e-6
EDGE = 1e-9
DELAY = 3e-9
START = 0.1
BAND = 1e-3
FINE_BAND = 1e-4


def run_with(step=0.2, tau=10e-9, light_kick=0.2, light_tau=5e-9, sample=0.5e-9, time=None, drift=0.0):
    """A step case whose vdiff rises as a single pole from DELAY after phi1 falls, then takes a kick when phi2 falls.

    The common mode falls by drift over the START_SPAN before phi1 falls and stays level from there.
    """
    t_light = T_INT + HOLD
    end = t_light + LIGHT
    if time is None:
        time = np.arange(0, end + sample / 2, sample)

    # each falling clock leaves its high level at T_INT and t_light
    lead = (1 - integrator.EDGE_LEVEL) * EDGE
    trail = EDGE - lead
    half = EDGE / 2
    phi1 = np.interp(time, [0, T_INT - lead, T_INT + trail, t_light + GAP - half, t_light + GAP + half, end],
                     [SUPPLY, SUPPLY, 0, 0, SUPPLY, SUPPLY])
    phi2 = np.interp(time, [0, T_INT + GAP - half, T_INT + GAP + half, t_light - lead, t_light + trail, end],
                     [0, 0, SUPPLY, SUPPLY, 0, 0])

    vdiff = np.full_like(time, START)
    rising = time >= T_INT + DELAY
    vdiff[rising] = START + step * (1 - np.exp(-(time[rising] - T_INT - DELAY) / tau))
    # The kick starts just after the edge, so a sample landing on t_light still belongs to the integration.
    light = time > t_light + 1e-12
    vdiff[light] = START + step - light_kick * step * np.exp(-(time[light] - t_light) / light_tau)
    cm = SUPPLY / 2 + drift * np.clip((T_INT - time) / recorded.START_SPAN, 0, None)
    return {"time": time, "vdiff": vdiff, "phi1": phi1, "phi2": phi2, "target": np.full_like(time, step), "cm": cm}


def single_pole(settle, band=BAND):
    """Time constant that settles to band a given time after phi1 falls."""
    return (settle - DELAY) / math.log(1 / band)


def results(*runs):
    return integrator.figures(list(runs), BAND, FINE_BAND)


def write_run(path, run):
    rows = [
        " ".join(f"{run['time'][index]:.8e} {run[name][index]:.8e}" for name in integrator.COLUMNS)
        for index in range(len(run["time"]))
    ]
    path.write_text("\n".join(rows) + "\n")


def test_single_pole_by_hand():
    tau = 10e-9
    found = results(run_with(tau=tau))
    assert found["settle_ns"] == pytest.approx((DELAY + tau * math.log(1 / BAND)) * 1e9, rel=0.005)
    assert found["settle_fine_ns"] == pytest.approx((DELAY + tau * math.log(1 / FINE_BAND)) * 1e9, rel=0.005)
    assert found["settle_light_ns"] == pytest.approx(5 * math.log(0.2 / BAND), rel=0.005)
    assert found["step_1_v"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("settle", [100.5e-9, 99.5e-9])
def test_settling_just_past_and_just_inside_100_ns(settle):
    found = results(run_with(tau=single_pole(settle)))
    assert (found["settle_ns"] > 100) == (settle > 100e-9)
    assert found["settle_ns"] == pytest.approx(settle * 1e9, abs=0.2)
    assert found["settle_1_ns"] == found["settle_ns"]


@pytest.mark.parametrize("first, second", [(12e-9, 8e-9), (8e-9, 12e-9)])
def test_worst_step_in_either_order(first, second):
    found = results(run_with(tau=first, light_tau=first / 2), run_with(tau=second, light_tau=second / 2))
    worst = 1 if first > second else 2
    assert found["steps"] == 2
    assert found["settle_ns"] == pytest.approx((DELAY + 12e-9 * math.log(1 / BAND)) * 1e9, rel=0.005)
    assert found["settle_fine_ns"] == pytest.approx((DELAY + 12e-9 * math.log(1 / FINE_BAND)) * 1e9, rel=0.005)
    assert found["settle_worst_step"] == worst
    assert found["settle_fine_worst_step"] == worst
    assert found["settle_light_worst_step"] == worst
    assert found[f"settle_{worst}_ns"] == found["settle_ns"]


def test_equal_steps_name_the_first():
    found = results(run_with(), run_with())
    assert found["settle_worst_step"] == 1
    assert found["settle_fine_worst_step"] == 1


def test_negative_step_settles_as_the_positive_one():
    rising = results(run_with(step=0.2))
    falling = results(run_with(step=-0.2))
    assert falling["step_1_v"] == pytest.approx(-0.2, abs=1e-6)
    for name in ("settle_ns", "settle_fine_ns", "settle_light_ns"):
        assert falling[name] == pytest.approx(rising[name], abs=1e-6)


def test_late_excursion_never_settles():
    run = run_with()
    blip = (run["time"] > T_INT + HOLD - 30e-9) & (run["time"] < T_INT + HOLD - 28e-9)
    run["vdiff"][blip] += 0.005 * 0.2
    found = results(run)
    assert found["unsettled_steps"] == 1
    assert found["settle_ns"] == pytest.approx(HOLD * 1e9, rel=1e-3)


def test_slow_ramp_never_settles():
    run = run_with()
    ramp = run["time"] >= T_INT
    run["vdiff"][ramp] = START + 0.2 * (run["time"][ramp] - T_INT) / HOLD
    found = results(run)
    assert found["unsettled_steps"] == 1 and found["settle_ns"] > 100


def test_light_phase_that_never_settles_reads_its_window():
    found = results(run_with(light_tau=1e-6), run_with())
    assert found["unsettled_steps"] == 1
    assert found["settle_light_ns"] == pytest.approx(LIGHT * 1e9, rel=1e-3)
    assert found["settle_light_worst_step"] == 1


@pytest.mark.parametrize("step", [0.0, 1e-5, -0.2, 0.09])
def test_output_that_does_not_integrate_reads_the_whole_half_period(step):
    run = run_with(step=step)
    run["target"] = np.full_like(run["time"], 0.2)
    found = results(run)
    assert found["unsettled_steps"] == 1
    assert found["settle_ns"] == pytest.approx(HOLD * 1e9, rel=1e-3)
    assert found["settle_fine_ns"] == found["settle_ns"]


def test_step_that_covers_the_share_is_measured():
    run = run_with(step=0.11)
    run["target"] = np.full_like(run["time"], 0.2)
    found = results(run)
    assert found["unsettled_steps"] == 0 and found["settle_ns"] < 100


def test_case_that_asks_for_no_step_fails():
    with pytest.raises(integrator.IntegratorError, match="under 1 mV"):
        results(run_with(step=0.5e-3))


@pytest.mark.parametrize("clock, message", [("phi1", "phi1 has no falling edge"), ("phi2", "phi2 has no falling edge")])
def test_missing_edge_fails(clock, message):
    run = run_with()
    run[clock] = np.full_like(run["time"], SUPPLY)
    with pytest.raises(integrator.IntegratorError, match=message):
        results(run)


@pytest.mark.parametrize("drift", [1.05e-3, -1.05e-3, 0.95e-3])
def test_step_from_a_moving_common_mode_has_no_settling(drift):
    found = results(run_with(drift=drift), run_with())
    moving = abs(drift) > recorded.START_DRIFT
    assert found["start_drift_mv"] == pytest.approx(abs(drift) * 1e3, rel=1e-6)
    assert found["start_drift_1_mv"] == found["start_drift_mv"]
    assert found["moving_starts"] == int(moving)
    for name in ("settle_ns", "settle_fine_ns", "settle_light_ns", "settle_worst_step", "step_1_v", "settle_1_ns"):
        assert (name in found) != moving
    assert "settle_2_ns" in found


@pytest.mark.parametrize("first, second", [(0.3e-3, 0.6e-3), (0.6e-3, 0.3e-3)])
def test_largest_start_drift_in_either_order(first, second):
    found = results(run_with(drift=first), run_with(drift=second))
    assert found["start_drift_mv"] == pytest.approx(0.6, rel=1e-6)
    assert found[f"start_drift_{1 if first > second else 2}_mv"] == found["start_drift_mv"]
    assert found["moving_starts"] == 0


def test_start_without_data_before_it_fails():
    run = run_with()
    kept = run["time"] >= T_INT - 30e-9
    with pytest.raises(integrator.IntegratorError, match="cm: no data from"):
        results({name: values[kept] for name, values in run.items()})


def test_missing_run_fails(tmp_path):
    with pytest.raises(integrator.IntegratorError, match="no such recorded run"):
        integrator.read_run(tmp_path / integrator.STEP.format(1))


@pytest.mark.parametrize("rows, message", [
    ([[0, 1] * 5, [1e-9, 1] * 5, [2e-9, "x"] + [1] * 8], "not a row of numbers"),
    ([[0, 1] * 5, [1e-9, 1] * 4, [2e-9, 1] * 5], "8 values, expected 10"),
    ([[0, 1] * 5, [2e-9, 1] * 5, [1e-9, 1] * 5], "time does not rise"),
])
def test_garbled_run_fails(tmp_path, rows, message):
    path = tmp_path / integrator.STEP.format(1)
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    with pytest.raises(integrator.IntegratorError, match=message):
        integrator.read_run(path)


def test_written_run_reads_back(tmp_path):
    path = tmp_path / integrator.STEP.format(1)
    run = run_with()
    write_run(path, run)
    found = integrator.read_run(path)
    assert np.allclose(found["vdiff"], run["vdiff"])
    assert integrator.figures([found], BAND, FINE_BAND)["settle_ns"] == pytest.approx(results(run)["settle_ns"])


def bands(monkeypatch, folder, settle_band="1e-3", fine_band="1e-4"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    for name, value in (("SIGNOFF_SETTLE_BAND", settle_band), ("SIGNOFF_SETTLE_FINE_BAND", fine_band)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)


def test_command_prints_figures(monkeypatch, capsys):
    bands(monkeypatch, CASES / "two_steps")
    assert integrator.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["steps"] == "2"
    assert printed["unsettled_steps"] == "0"
    assert printed["settle_worst_step"] == "2"
    assert float(printed["settle_ns"]) == pytest.approx(3 + 13 * math.log(1 / BAND), rel=0.005)
    assert float(printed["settle_1_ns"]) == pytest.approx(3 + 9 * math.log(1 / BAND), rel=0.005)
    assert float(printed["step_1_v"]) == pytest.approx(0.2, abs=1e-6)
    assert float(printed["step_2_v"]) == pytest.approx(-0.3, abs=1e-6)
    assert set(printed) >= {"settle_fine_ns", "settle_fine_worst_step", "settle_light_ns", "settle_light_worst_step"}


@pytest.mark.parametrize("settle_band, message", [
    (None, "SIGNOFF_SETTLE_BAND is not set"),
    ("tight", "SIGNOFF_SETTLE_BAND: not a number"),
    ("nan", "SIGNOFF_SETTLE_BAND: not a number"),
    ("0", "settle_band of 0 is not between 0 and 1"),
])
def test_command_fails_on_bad_band(monkeypatch, capsys, settle_band, message):
    bands(monkeypatch, CASES / "two_steps", settle_band=settle_band)
    assert integrator.main() == 1
    assert message in capsys.readouterr().err


def test_command_fails_without_runs(tmp_path, monkeypatch, capsys):
    bands(monkeypatch, tmp_path)
    assert integrator.main() == 1
    assert "integrator_step_1.txt missing" in capsys.readouterr().err


def recorded_files(cases, about):
    """Text of a recorded case: fine samples around each edge, 25 ns apart elsewhere."""
    end = T_INT + HOLD + LIGHT
    grid = np.concatenate([
        np.arange(0, end, 25e-9), np.arange(T_INT - 60e-9, T_INT, 5e-9), np.arange(T_INT - 5e-9, T_INT + 200e-9, 0.5e-9),
        np.arange(T_INT + HOLD - 5e-9, T_INT + HOLD + 100e-9, 0.5e-9), [end],
    ])
    grid = np.unique(np.round(grid / 1e-13).astype(np.int64)) * 1e-13
    texts = {}
    for number, (step, tau, drift) in enumerate(cases, start=1):
        run = run_with(step=step, tau=tau, time=grid, drift=drift)
        rows = [
            " ".join(f"{run['time'][index]:.8e} {run[name][index]:.8e}" for name in integrator.COLUMNS)
            for index in range(len(grid))
        ]
        note = (f"# synthetic step case in wrdata layout (vdiff phi1 phi2 target cm), written by tests/test_integrator.py:"
                f" a single pole of tau = {tau * 1e9:.0f} ns and step {step:+.1f} V from 3 ns after phi1 falls, {about}")
        texts[integrator.STEP.format(number)] = "\n".join([note] + rows) + "\n"
    return texts


RECORDED = {
    "two_steps": ([(0.2, 9e-9, 0.0), (-0.3, 13e-9, 0.0)], "common mode level"),
    "moving_start": ([(0.2, 9e-9, 0.0), (-0.3, 13e-9, 1.2e-3)],
                     "the second with its common mode falling 1.2 mV over the 50 ns before phi1 falls"),
}


@pytest.mark.parametrize("name", sorted(RECORDED))
def test_recorded_case_matches_its_generator(name):
    for file_name, text in recorded_files(*RECORDED[name]).items():
        assert (CASES / name / file_name).read_text() == text


def test_recorded_moving_start_gives_no_settling(monkeypatch, capsys):
    bands(monkeypatch, CASES / "moving_start")
    assert integrator.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["moving_starts"] == "1"
    assert printed["start_drift_2_mv"] == printed["start_drift_mv"]
    assert float(printed["start_drift_mv"]) == pytest.approx(1.2, rel=1e-3)
    assert "settle_ns" not in printed and "settle_2_ns" not in printed
    assert float(printed["settle_1_ns"]) == pytest.approx(3 + 9 * math.log(1 / BAND), rel=0.005)


def test_recorded_run_without_common_mode_fails(tmp_path):
    path = tmp_path / integrator.STEP.format(1)
    rows = (CASES / "two_steps" / integrator.STEP.format(1)).read_text().splitlines()[1:4]
    path.write_text("\n".join(" ".join(row.split()[:8]) for row in rows) + "\n")
    with pytest.raises(integrator.IntegratorError, match="8 values, expected 10"):
        integrator.read_run(path)
