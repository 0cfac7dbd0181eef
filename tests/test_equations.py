import math

import pytest
from conftest import operating_point, printed, run_ngspice

from easystart_sizer import equations
from easystart_sizer import kit as kits
from easystart_sizer.lookup import Lookup

NMOS = "sg13_lv_nmos"


def cmim_lines(name, plus, minus, farads):
    """A cap_cmim square whose typical value is the one asked for, as the benches size theirs."""
    side = (-1.6e-16 + math.sqrt(2.56e-32 + 6e-15 * farads)) / 3e-15
    return f"x{name} {plus} {minus} cap_cmim w={side:.4f}u l={side:.4f}u"


def libraries(section="mos_tt"):
    models = kits.kit_root() / "libs.tech/ngspice/models"
    return f".lib {models / 'cornerMOSlv.lib'} {section}\n.lib {models / 'cornerCAP.lib'} cap_typ"


def test_thesis_values():
    assert equations.sampling_capacitance(0.4, 90, 300) == pytest.approx(207e-12, rel=0.002)
    assert equations.oversampling_ratio(500e-15, 0.4, 90, 300) == pytest.approx(1656, abs=1)


def test_equations_by_hand():
    assert equations.unity_gain_frequency(136e-6, 0.6e-12) == pytest.approx(36.07e6, rel=1e-3)
    assert equations.transconductance_for(36e6, 0.6e-12) == pytest.approx(135.7e-6, rel=1e-3)
    assert equations.output_current(100e-6, 0.15) == pytest.approx(7.5e-6)
    assert equations.slew_rate(7.5e-6, 0.5e-12) == pytest.approx(15e6)


@pytest.mark.parametrize("function, arguments", [
    (equations.unity_gain_frequency, (0.0, 1e-12)),
    (equations.unity_gain_frequency, (1e-4, -1e-12)),
    (equations.output_current, (1e-4, float("nan"))),
    (equations.slew_rate, ("7.5u", 1e-12)),
    (equations.sampling_capacitance, (0.4, 90, 0)),
    (equations.oversampling_ratio, (True, 0.4, 90)),
    (equations.noise_power, (0.4, None)),
])
def test_bad_input(function, arguments):
    with pytest.raises(ValueError, match="must be"):
        function(*arguments)


def test_smallest_positive_input_passes():
    assert equations.unity_gain_frequency(1e-12, 1e-18) > 0


def test_ft_against_ac(small_tables, tmp_path):
    point = Lookup(small_tables).at_gm_id(NMOS, "tt_27c", 0.5, 0.3, 0.0, 15)
    predicted = equations.unity_gain_frequency(point["gm"], 1e-12)
    output = run_ngspice(
        tmp_path,
        "ft",
        f"{libraries()}\nvg g 0 dc {point['vgs']:.6f} ac 1\nvd supply 0 0.3\n"
        "* the inductor holds the drain's DC level and is open at the crossing\n"
        "lfeed supply d 1e3\n"
        f"xm d g 0 0 {NMOS} w=2u l=0.5u ng=1\n{cmim_lines('load', 'd', '0', 1e-12)}\n"
        ".control\nac dec 100 1e5 1e9\nmeas ac ft_sim when vdb(d)=0 fall=1\nprint ft_sim\n.endc",
    )
    simulated = printed(output, "ft_sim")
    print(f"ft: equation {predicted / 1e6:.3f} MHz, ac {simulated / 1e6:.3f} MHz")
    assert predicted == pytest.approx(simulated, rel=0.05)
    assert 5e6 < simulated < 50e6


def test_output_current_against_operating_point(tmp_path):
    values = operating_point(tmp_path, NMOS, "tt_27c", 1.0, 0.5, 0.6, 0.0)
    predicted = equations.output_current(values["gm"], 0.5 - values["vth"])
    print(f"io: equation {predicted * 1e6:.3f} uA, operating point {values['id'] * 1e6:.3f} uA")
    assert 0.2 < 0.5 - values["vth"] < 0.3
    assert predicted == pytest.approx(values["id"], rel=0.25)


def test_slew_against_transient(small_tables, tmp_path):
    vgs = 0.6
    current = Lookup(small_tables).at_vgs(NMOS, "tt_27c", 10.0, 0.8, 0.0, vgs)["id"] * 4
    predicted = equations.slew_rate(current, 1e-12)
    output = run_ngspice(
        tmp_path,
        "slew",
        f"{libraries()}\nvg g 0 {vgs}\n"
        f"xm out g 0 0 {NMOS} w=8u l=10u ng=4\n{cmim_lines('load', 'out', '0', 1e-12)}\n"
        ".ic v(out)=1.2\n"
        ".control\ntran 1n 4u\n"
        "meas tran t_high when v(out)=1.0 fall=1\nmeas tran t_low when v(out)=0.6 fall=1\n"
        "let slew_sim = 0.4 / (t_low - t_high)\nprint slew_sim\n.endc",
    )
    simulated = printed(output, "slew_sim")
    print(f"slew: equation {predicted / 1e6:.3f} V/us, transient {simulated / 1e6:.3f} V/us")
    assert predicted == pytest.approx(simulated, rel=0.05)


def test_sampling_noise_against_noise_analysis(tmp_path):
    capacitance = equations.sampling_capacitance(0.4, 90, 300)
    output = run_ngspice(
        tmp_path,
        "ktc",
        f".temp 26.85\nvin in 0 dc 0 ac 1\nrsample in out 1k\ncsample out 0 {capacitance:.6e}\n"
        ".control\nnoise v(out) vin dec 20 1 1e12\nsetplot noise2\nprint onoise_total\n.endc",
    )
    simulated = printed(output, "onoise_total") ** 2
    print(f"kT/C: {capacitance * 1e12:.2f} pF, noise {equations.noise_power(0.4, 90):.4e} V^2, .noise {simulated:.4e} V^2")
    assert simulated == pytest.approx(equations.noise_power(0.4, 90), rel=0.02)
