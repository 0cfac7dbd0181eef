import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from easystart_sizer import kit as kits
from easystart_sizer import simulate
from easystart_sizer.simulate import SimulationError
from easystart_sizer.spec import Corner, load_spec

ROOT = Path(__file__).parents[1]
DECKS = Path(__file__).parent / "cases" / "simulate"

# cap_cmim at cap_typ: 1.5 fF/um^2 over the plate and 40 aF/um along its edge.
# cap_wcs and cap_bcs scale the plate term alone, by 1.1 and 0.9.
PLATE_F_PER_UM2 = 1.5e-15
EDGE_F_PER_UM = 40e-18
SIDE_UM = 20.0
RSERIES = 1e6


def corner(name, vdd=1.2, res="typ", cap="typ", **params):
    return Corner(name, "tt", vdd, 27, res=res, cap=cap, params=params)


def run_deck(folder, deck, netlists=(), **params):
    job = (deck, DECKS / f"{deck}.sp", list(netlists), corner(deck, **params))
    return simulate.run_benches([job], folder)[0]


def lowpass_hz(plate_scale):
    capacitance = plate_scale * PLATE_F_PER_UM2 * SIDE_UM**2 + EDGE_F_PER_UM * 4 * SIDE_UM
    return 1 / (2 * math.pi * RSERIES * capacitance)


# deck text

def test_deck_places_corner_after_title():
    slow = Corner("ss_1v08_125c", "ss", 1.08, 125, res="wcs", cap="wcs", params={"cl": 40e-15, "fclk": 5e6})
    bench = DECKS / "rc_lowpass.sp"
    text = simulate.deck_text(bench, [DECKS / "lowpass.spice"], slow)
    lines = text.splitlines()
    source = bench.read_text().splitlines()

    assert lines[0] == source[0]
    assert f".lib \"{kits.kit_file(kits.MOS_LIBRARY)}\" mos_ss" in lines
    assert any(line.startswith(".lib \"/") and line.endswith("cornerRES.lib\" res_wcs") for line in lines)
    assert any(line.startswith(".lib \"/") and line.endswith("cornerCAP.lib\" cap_wcs") for line in lines)
    assert f"pre_osdi {kits.kit_file(simulate.RESISTOR_OSDI)}" in lines
    assert "pre_set num_threads=1" in lines
    assert {".temp 125", ".param vdd = 1.08", ".param cl = 4e-14", ".param fclk = 5000000"} <= set(lines)
    include = lines.index(f".include \"{(DECKS / 'lowpass.spice').resolve()}\"")
    assert lines[include + 1:] == source[1:]


def test_bench_with_own_temperature(tmp_path):
    bench = tmp_path / "warm.sp"
    bench.write_text("* warm\n.temp 85\nvin in 0 1\n.end\n")
    with pytest.raises(SimulationError, match=r"line 2 sets its own models or temperature"):
        simulate.deck_text(bench, [], corner("typ"))


# figures from a log

def test_figures_of_a_log():
    log = "\n".join([
        "Circuit: * core_ac: open-loop response",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "gain_db             =  7.370000e+01",
        "ph_ft               =  -1.062478e+02",
        "ft_mhz = 5.51e+01",
        "v(out) = 9.305140e-01",
        "vdc = 1.200000e+00,0.000000e+00",
        "Total elapsed time (seconds) = 0.084",
        "Stack = 0 bytes.",
    ])
    figures = simulate.read_figures(log, "ac", "ac.log")
    assert figures == {"gain_db": 73.7, "ph_ft": -106.2478, "ft_mhz": 55.1, "v(out)": 0.930514, "vdc": 1.2}


@pytest.mark.parametrize("line", ["off_db = -inf", "x = 0.000000e+00,1.000000e+00", "bar_v = ", "ft_hz = failed"])
def test_figure_that_is_not_a_number(line):
    with pytest.raises(SimulationError, match=rf"run ac: figure \w+ is not a number .*see ac.log"):
        simulate.read_figures(f"gain_db = 73.7\n{line}\n", "ac", "ac.log")


def test_run_without_log(tmp_path):
    task = SimpleNamespace(netlist_file=tmp_path / "lost.sp", retcode=0)
    with pytest.raises(SimulationError, match=rf"run lost: ngspice wrote no log {re.escape(str(tmp_path))}/lost.log"):
        simulate.read_run("lost", task)


# runs

def test_lowpass_follows_the_cap_corner(tmp_path):
    jobs = [
        ("typical", DECKS / "rc_lowpass.sp", [DECKS / "lowpass.spice"], corner("typical", rseries=RSERIES)),
        ("worst", DECKS / "rc_lowpass.sp", [DECKS / "lowpass.spice"], corner("worst", 1.08, cap="wcs", rseries=RSERIES)),
    ]
    typical, worst = simulate.run_benches(jobs, tmp_path)

    assert typical["mid_v"] == pytest.approx(0.75 * 1.2, rel=1e-4)
    assert worst["mid_v"] == pytest.approx(0.75 * 1.08, rel=1e-4)
    assert typical["corner_hz"] == pytest.approx(lowpass_hz(1.0), rel=2e-3)
    assert worst["corner_hz"] == pytest.approx(lowpass_hz(1.1), rel=2e-3)
    assert typical["corner_hz"] / worst["corner_hz"] == pytest.approx(1.1, rel=2e-3)


def test_core_op_of_the_ota(tmp_path):
    typical = load_spec(ROOT / "signoff" / "ota1.limits.toml").typical
    job = ("core_op", ROOT / "benches" / "core_op.sp", [ROOT / "netlist" / "ota1_core.spice"], typical)
    figures = simulate.run_benches([job], tmp_path)[0]
    assert 20 < figures["i_vdd_ua"] < 50
    assert figures["out_cm_v"] == pytest.approx(typical.vdd / 2, abs=0.03)


def test_parallel_runs_keep_job_order(tmp_path):
    jobs = [
        ("open", DECKS / "divider.sp", [], corner("open", rbottom=1e12)),
        ("loaded", DECKS / "divider.sp", [], corner("loaded", rbottom=1e3)),
    ]
    calls = []
    opened, loaded = simulate.run_benches(jobs, tmp_path, parallel=2, progress=lambda *call: calls.append(call))

    assert opened["out_v"] == pytest.approx(1.2, rel=1e-3)
    assert 0.1 < loaded["out_v"] < 0.6
    assert calls[0] == (0, 2) and calls[-1] == (2, 2)
    # wrdata writes into the run's own folder
    assert (tmp_path / "open" / "divider_out.txt").exists() and (tmp_path / "loaded" / "divider_out.txt").exists()


# failures

def test_missing_netlist(tmp_path):
    missing = tmp_path / "absent.spice"
    with pytest.raises(SimulationError, match=rf"run rc_lowpass: netlist {re.escape(str(missing))}: no such file"):
        run_deck(tmp_path, "rc_lowpass", [missing], rseries=RSERIES)
    assert not (tmp_path / "rc_lowpass").exists()


def test_missing_bench(tmp_path):
    with pytest.raises(SimulationError, match=r"run nowhere: bench .*nowhere\.sp: no such file"):
        run_deck(tmp_path, "nowhere")


@pytest.mark.parametrize("deck, cause", [
    ("syntax_error", r"ngspice exited with code 1 \(deck line \d+: Closing \"}\" not found.*\), see \S+syntax_error\.fail"),
    ("ignored_line", r"ngspice reported an error \(.*'rbroken in' is not a valid resistor .*\), see \S+ignored_line\.log"),
    ("nan_figure", r"figure ratio is not a number \(ratio = nan\), see \S+nan_figure\.log"),
    ("failed_measure", r"measure rise_hz failed .*, see \S+failed_measure\.log"),
    ("no_figure", r"the deck printed no figure, see \S+no_figure\.log"),
])
def test_failing_deck(tmp_path, deck, cause):
    with pytest.raises(SimulationError, match=rf"^run {deck}: {cause}$"):
        run_deck(tmp_path, deck)


def test_failure_stops_later_runs(tmp_path):
    jobs = [(name, DECKS / f"{name}.sp", [], corner(name, rbottom=1e3)) for name in ("no_figure", "divider", "nan_figure")]
    with pytest.raises(SimulationError, match=r"^run no_figure: "):
        simulate.run_benches(jobs, tmp_path, parallel=1)
    assert not (tmp_path / "nan_figure").exists()
