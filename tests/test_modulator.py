import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from easystart_sizer import cli, modulator
from easystart_sizer.modulator import ModulatorError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "modulator"
MODEL = ROOT / "design" / "modulator.toml"
LIMITS = ROOT / "signoff" / "ota1.limits.toml"
PERIOD = 200e-9


@pytest.fixture(scope="module")
def model():
    return modulator.load_model(MODEL)


@pytest.fixture(scope="module")
def loop(model):
    return modulator.load_loop(model, LIMITS)


@pytest.fixture(scope="module")
def limit(model, loop):
    return modulator.stable_range(loop, model.dc_step)


def runs_of(*named):
    """Made-up runs of one conversion each, with first-integrator states alone."""
    labels = tuple(name for name, _ in named)
    x1 = np.array([states for _, states in named], dtype=float)[:, None, :]
    cycles = np.zeros(x1.shape[:2] + (x1.shape[2] - 1,))
    return modulator.Runs(labels, cycles, x1, np.zeros_like(x1), cycles)


def test_conversion_length(loop):
    # 4kT / (550 fF * 2e-11 V^2) = 1506.16 cycles
    assert loop.length == 1507


def linear_response(loop, error, signal):
    """The bits with the quantizer taken as unit gain plus an error e."""
    x1 = x2 = 0.0
    response = []
    for e, u in zip(error, signal):
        v = x2 + e
        response.append(v)
        x1, x2 = loop.update(x1, x2, u, v)
    return response


def test_transfer_functions(loop):
    impulse = [1.0] + [0.0] * 7
    silent = [0.0] * 8
    # NTF = (z-1)^2 / (z(z-0.5)) = (1 - 2/z + 1/z^2) / (1 - 0.5/z)
    ntf = [1.0, -1.5, 0.25, 0.125, 0.0625, 0.03125, 0.015625, 0.0078125]
    # STF = (1.5z - 1) / (z(z-0.5)) = (1.5/z - 1/z^2) / (1 - 0.5/z)
    stf = [0.0, 1.5, -0.25, -0.125, -0.0625, -0.03125, -0.015625, -0.0078125]
    assert linear_response(loop, impulse, silent) == pytest.approx(ntf, abs=1e-12)
    assert linear_response(loop, silent, impulse) == pytest.approx(stf, abs=1e-12)


def test_mean_of_bits_follows_dc_input(loop, limit):
    inputs = np.array([0.37, -0.61, limit, -limit])
    runs = modulator.dc_runs(loop, inputs)
    means = runs.bits[:, 0].mean(axis=1)
    print(f"stable range +-{limit:.3f}, mean errors {np.round((means - inputs) * loop.length, 3)} / N")
    assert np.abs(means - inputs).max() <= 2 / loop.length
    assert np.allclose(inputs - means, runs.x1[:, 0, -1] / (loop.b1 * loop.length), rtol=0, atol=1e-12)
    assert modulator.stable(loop, runs).all()


def test_first_cycles_follow_the_difference_equations(loop):
    # u = 0.25, so b1 u = 0.125 and b2 u = 0.375, all exact in binary
    # n=0: x2 0 -> v +1, x1 = 0.125 - 0.5 = -0.375, x2 = 0 + 0 + 0.375 - 1.5 = -1.125
    # n=1: v -1, x1 = -0.375 + 0.125 + 0.5 = 0.25, x2 = -1.125 - 0.375 + 0.375 + 1.5 = 0.375
    # n=2: v +1, x1 = 0.25 + 0.125 - 0.5 = -0.125, x2 = 0.375 + 0.25 + 0.375 - 1.5 = -0.5
    # n=3: v -1, x1 = -0.125 + 0.125 + 0.5 = 0.5, x2 = -0.5 - 0.125 + 0.375 + 1.5 = 1.25
    x1, x2, bits = modulator.integrate(loop, [[0.25] * 4])
    assert x1[0].tolist() == [0.0, -0.375, 0.25, -0.125, 0.5]
    assert x2[0].tolist() == [0.0, -1.125, 0.375, -0.5, 1.25]
    assert bits[0].tolist() == [1.0, -1.0, 1.0, -1.0]


def test_input_past_the_range_is_unstable(model, loop, limit):
    past = limit + model.dc_step
    runs = modulator.dc_runs(loop, [1.02, -1.02, past, -past])
    flags = modulator.stable(loop, runs)
    assert not flags[:2].any()
    # the next grid input fails in one sign at least, by the range's definition
    assert not flags[2:].all()
    with pytest.raises(ModulatorError, match=r"unstable input dc \+1\.020: no output range"):
        modulator.output_range(loop, [runs])
    for value in (past, -past):
        single = modulator.dc_runs(loop, [value])
        if not modulator.stable(loop, single)[0]:
            with pytest.raises(ModulatorError, match="unstable input"):
                modulator.output_range(loop, [single])


@pytest.mark.parametrize("name, message", [
    ("bad_missing.toml", r"missing key a2"),
    ("bad_string.toml", r"b1: not a number: 'half'"),
    ("bad_bool.toml", r"a1: not a number: True"),
    ("bad_negative.toml", r"state_limit: must be positive, not -20"),
    ("bad_unknown.toml", r"unknown key c1"),
    ("no_such_model.toml", r"no such modulator file"),
])
def test_bad_model_file(name, message):
    with pytest.raises(ModulatorError, match=re.escape(name) + ": " + message):
        modulator.load_model(CASES / name)


def test_first_integrator_gain_must_equal_b1(model):
    with pytest.raises(ModulatorError, match=r"cs/ci is 0\.55 but b1 is 0\.5"):
        modulator.load_loop(model, CASES / "limits_ci_1p0.toml")


def test_command(capsys):
    assert cli.main(["modulator", str(MODEL), "--limits", str(LIMITS)]) == 0
    assert "stable input range   +-0.950   full scale" in capsys.readouterr().out
    assert cli.main(["modulator", str(CASES / "bad_string.toml"), "--limits", str(LIMITS)]) == 2
    assert "b1: not a number" in capsys.readouterr().err


LOW = [0.0, 0.6, 0.5, -0.5, 0.1]
HIGH = [0.0, 0.7, -0.4, 0.3, 0.1]


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_range_ends_in_either_run(order):
    states = {"low": LOW, "high": HIGH}
    runs = runs_of(*((name, states[name]) for name in order))
    least = modulator.range_end([runs], -1)
    greatest = modulator.range_end([runs], +1)
    assert (least.value, least.label, least.cycle) == (-0.5, "low", 3)
    assert least.step == pytest.approx(0.6)
    assert (greatest.value, greatest.label, greatest.cycle) == (0.7, "high", 1)
    assert greatest.step == pytest.approx(-1.1)


GENTLE = [0.0, 0.6, 0.5, 0.0]
STEEP = [0.0, 0.6, -0.3, 0.0]


@pytest.mark.parametrize("order", [("gentle", "steep"), ("steep", "gentle")])
def test_largest_step_out_of_a_shared_end(order):
    states = {"gentle": GENTLE, "steep": STEEP}
    named = [(name, states[name]) for name in order]
    together = modulator.range_end([runs_of(*named)], +1)
    apart = modulator.range_end([runs_of(named[0]), runs_of(named[1])], +1)
    for end in (together, apart):
        assert (end.value, end.label, end.cycle) == (0.6, order[0], 1)
        assert end.step == pytest.approx(-0.9)


def test_end_with_no_step_out_fails():
    with pytest.raises(ModulatorError, match="only at the end of a conversion"):
        modulator.range_end([runs_of(("late", [0.0, 0.1, 0.9]))], +1)


def test_loop_against_switched_capacitor_bench(loop, tmp_path):
    deck = CASES / "loop_bench.sp"
    params = dict(re.findall(r"^\.param (\w+) = (.+)$", deck.read_text(), flags=re.MULTILINE))
    vfs = float(params["vfs"])
    fraction = float(re.fullmatch(r"\{([0-9.]+) \* vfs\}", params["vin"]).group(1))
    assert vfs == loop.vfs

    if shutil.which("ngspice") is None:
        pytest.fail("no ngspice on PATH")
    shutil.copy(deck, tmp_path)
    result = subprocess.run(
        ["ngspice", "-b", "--no-spiceinit", deck.name], cwd=tmp_path, capture_output=True, text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"}, check=False,
    )
    waves = tmp_path / "loop_bench.txt"
    if result.returncode != 0 or not waves.is_file():
        pytest.fail(f"ngspice failed on {deck.name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    assert waves.read_text().split("\n", 1)[0].split() == ["time", "v(x1)", "v(dac)", "v(x2)"]
    time, x1_bench, dac, _ = np.loadtxt(waves, skiprows=1, unpack=True)

    cycles = 40
    assert time[-1] >= cycles * PERIOD
    x1, x2, bits = modulator.integrate(loop, np.full((1, cycles), fraction))
    # with the quantizer input this far from zero, the bench's small errors cannot flip a bit
    assert np.abs(x2[0, 1:cycles]).min() > 0.01

    # x1 mid ph1 and the DAC mid ph2 of each period
    sampled = np.interp(np.arange(cycles) * PERIOD + 60e-9, time, x1_bench)
    decided = np.interp(np.arange(cycles) * PERIOD + 150e-9, time, dac)
    worst = np.abs(sampled - x1[0, :cycles] * vfs).max()
    print(f"bench against model: worst x1 difference {worst * 1e6:.2f} uV over {cycles} cycles")
    assert worst < 0.02 * vfs
    assert np.abs(np.abs(decided) - vfs).max() < 1e-3 * vfs
    assert np.sign(decided).tolist() == bits[0].tolist()
