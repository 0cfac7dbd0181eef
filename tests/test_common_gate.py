import math
from pathlib import Path

import pytest

from easystart_sizer import common_gate, folded, render, sizing
from easystart_sizer.lookup import Lookup
from easystart_sizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "ota1_common_gate.toml"
# fingers of the hand-drawn attempt 5 core
FINGERS = {
    "mphdr": 11, "mptail": 40, "mpinp": 14, "mpinn": 14, "mnsinkn": 11, "mnsinkp": 11, "mncasn": 10, "mncasp": 10,
    "mncgn": 2, "mncgp": 2, "mpbdn": 1, "mpbdp": 1, "mpbmn": 1, "mpbmp": 1, "mpvbg": 2, "mnvbg": 1, "mncompn": 1,
    "mncompp": 1, "mpcmn": 6, "mpcmp": 6, "mpcasn": 16, "mpcasp": 16, "mpshp": 4, "mpshn": 4, "mpshr": 4, "mpcmx": 1,
    "mpcmm": 1,
}


@pytest.fixture(scope="module")
def circuit(design_tables):
    choices = sizing.CellChoices("ota1_core", render.load_design(CASE)["ota1_core"])
    sizer = sizing.Sizer(Lookup(design_tables), load_spec(ROOT / "signoff" / "ota1.limits.toml"), choices)
    return sizer.model(FINGERS), sizer


@pytest.fixture(scope="module")
def point(circuit):
    model, sizer = circuit
    return model.operating_point(sizer.corner)


def test_missing_resistor_is_named(circuit):
    model, _ = circuit
    passives = dict(model.passives)
    del passives["rdegb"]
    with pytest.raises(folded.SolveError, match=r"no resistor or capacitor rdegb"):
        common_gate.CommonGateCascode(model.lookup, model.sizes, model.lines, model.vcmi, passives)


def test_cmfb_balances_the_mirrored_sense_current(point):
    devices = point.devices
    sensed = devices["mncmoa"].current + devices["mncmob"].current
    references = devices["mncmra"].current + devices["mncmrb"].current
    assert devices["mpcmx"].current == pytest.approx(sensed, rel=1e-4)
    assert devices["mpcmm"].current == pytest.approx(references, rel=1e-3)


def test_folding_node_sits_a_booster_vgs_under_vbg(point):
    nodes = point.nodes
    assert nodes["vbg"] - nodes["foldn"] == pytest.approx(point.devices["mncgn"].vgs, abs=1e-6)


def test_shift_lifts_each_cmfb_input_by_its_current_through_its_resistor(point):
    nodes = point.nodes
    lift = point.devices["mpshp"].current * point.passives["rshp"]
    assert nodes["sp"] - nodes["outp"] == pytest.approx(lift, rel=1e-4)
    assert 0.08 < lift < 0.16


def test_degeneration_joins_each_half(point):
    nodes, devices = point.nodes, point.devices
    across = (nodes["cmtoa"] - nodes["cmtra"]) / point.passives["rdega"]
    assert devices["mncmoa"].current - devices["mncmtoa"].current == pytest.approx(across, abs=2e-10)
    assert devices["mncmra"].current + across == pytest.approx(devices["mncmtra"].current, abs=2e-10)


def test_gain_against_a_hand_calculation(circuit, point):
    model, _ = circuit
    devices = point.devices

    def value(name, key):
        return devices[name].total(key)

    # booster loop: the folding node's change through mncg, the diode and the mirror onto the cascode gate
    booster = (value("mncgn", "gm") + value("mncgn", "gmb")) * value("mpbmn", "gm") / (
        (value("mpbdn", "gm") + value("mpbdn", "gds")) * (value("mpbmn", "gds") + value("mnbsn", "gds"))
    )
    below = value("mnsinkn", "gds") + value("mpinp", "gds") + value("mncgn", "gm") + value("mncgn", "gmb")
    nmos = value("mncasn", "gds") * below / (value("mncasn", "gm") * (1 + booster) + value("mncasn", "gmb"))
    pmos = value("mpcasn", "gds") * value("mpcmn", "gds") / (value("mpcasn", "gm") + value("mpcasn", "gmb"))
    shift = 1 / (point.passives["rshn"] + 1 / value("mpshn", "gds"))
    hand = 20 * math.log10(value("mpinp", "gm") / (nmos + pmos + shift))
    assert model.range_figures(point)["gain_db"] == pytest.approx(hand, abs=1.5)


def test_range_end_gain_falls_and_the_common_mode_holds(circuit, point):
    model, sizer = circuit
    end = model.operating_point(sizer.corner, 0.2)
    assert end.nodes["outp"] - end.nodes["outn"] == pytest.approx(0.4)
    assert model.range_figures(end)["gain_db"] < model.range_figures(point)["gain_db"]
    assert abs((end.nodes["outp"] + end.nodes["outn"]) / 2 - sizer.corner.vdd / 2) < 0.01


def test_length_between_table_lengths_reads_only_at_a_gate_voltage(circuit):
    model, sizer = circuit
    sense = model.device("mncmoa")
    assert sense.l == 8
    model.at_vgs(sense, sizer.corner, 0.5, 0.4, 0.1)
    with pytest.raises(folded.SolveError, match=r"l 8 um is no table length"):
        model.at_current(model.device("mncmoa"), sizer.corner, 1e-6, 0.4, 0.1)


def drawn_lines(case, fingers):
    choices = sizing.CellChoices("ota1_core", render.load_design(case)["ota1_core"])
    return set(render.render_cell({"ota1_core": sizing.devices_of(choices, fingers)}, "ota1_core").splitlines())


def test_template_draws_the_common_gate_core():
    lines = drawn_lines(CASE, FINGERS)
    assert "xmncgn dbn vbg foldn vss sg13_lv_nmos w=4u l=4.0u ng=2" in lines
    assert "xmpbmp ncgp dbp vddi vdd sg13_lv_pmos w=2u l=1.0u ng=1" in lines
    assert "xrshp sp outp vss rppd w=0.5u l=340u" in lines
    assert "xrdega cmtoa cmtra vss rppd w=0.5u l=400u" in lines
    assert "xcbr sr vcm cap_cmim w=4u l=4u" in lines
    assert "xccn zn outn cap_cmim w=6u l=6u" in lines
    assert "xmncmra cmc sr cmtra vss sg13_lv_nmos w=0.5u l=8.0u ng=1" in lines
    assert not [line for line in lines if line.startswith(("xmpsrc", "xmnboost", "xmpcmdiode"))]


def resistor(length):
    return {"model": "rppd", "role": "rppd", "w": 0.5, "l": length, "segments": 1}


def test_vbg_resistor_lifts_vbg_by_its_drop(circuit):
    model, sizer = circuit
    passives = dict(model.passives, rvbg=resistor(100))
    lifted = common_gate.CommonGateCascode(model.lookup, model.sizes, model.lines, model.vcmi, passives)
    point = lifted.operating_point(sizer.corner)
    nodes = point.nodes
    drop = point.devices["mpvbg"].current * point.passives["rvbg"]
    assert nodes["vbg"] - nodes["vbgd"] == pytest.approx(drop, rel=1e-4)
    assert nodes["vbgd"] == pytest.approx(point.devices["mnvbg"].vgs, abs=1e-6)
    assert nodes["vbg"] - nodes["foldn"] == pytest.approx(point.devices["mncgn"].vgs, abs=1e-6)
    # 100 um of rppd carries the vbg source's microamp with some 50 mV
    assert 0.02 < drop < 0.1


def test_vbg_resistor_must_be_rppd(circuit):
    model, _ = circuit
    passives = dict(model.passives, rvbg=dict(resistor(100), model="rhigh"))
    with pytest.raises(folded.SolveError, match=r"ota1_core.rvbg: expected rppd"):
        common_gate.CommonGateCascode(model.lookup, model.sizes, model.lines, model.vcmi, passives)


def test_compensation_without_nulling_resistors(circuit, point):
    model, sizer = circuit
    passives = {name: entry for name, entry in model.passives.items() if name not in ("rzp", "rzn")}
    plain = common_gate.CommonGateCascode(model.lookup, model.sizes, model.lines, model.vcmi, passives)
    bare = plain.operating_point(sizer.corner)
    assert "rzp" not in bare.passives
    # the nulling resistors carry no DC current, so the gain is the same
    assert plain.range_figures(bare)["gain_db"] == pytest.approx(model.range_figures(point)["gain_db"], abs=0.01)
    assert plain.figures(bare)["ft_mhz"] > 0


def test_lone_nulling_resistor_is_named(circuit):
    model, _ = circuit
    passives = {name: entry for name, entry in model.passives.items() if name != "rzn"}
    with pytest.raises(folded.SolveError, match=r"nulling resistor rzp has no partner"):
        common_gate.CommonGateCascode(model.lookup, model.sizes, model.lines, model.vcmi, passives)


def test_template_draws_the_vbg_resistor_and_bare_compensation():
    design = render.load_design(CASE)["ota1_core"]
    fixed = {name: entry for name, entry in design["fixed"].items() if name not in ("rzp", "rzn")}
    fixed["rvbg"] = {"model": "rppd", "w": 0.5, "l": 50, "segments": 2}
    choices = sizing.CellChoices("ota1_core", dict(design, fixed=fixed))
    text = render.render_cell({"ota1_core": sizing.devices_of(choices, FINGERS)}, "ota1_core")
    lines = set(text.splitlines())
    assert "xrvbg0 vbg rvbg_1 vss rppd w=0.5u l=50u" in lines
    assert "xrvbg1 rvbg_1 vbgd vss rppd w=0.5u l=50u" in lines
    assert "xmnvbg vbgd vbgd vss vss sg13_lv_nmos w=2u l=10.0u ng=1" in lines
    assert "xccp cmc outp cap_cmim w=6u l=6u" in lines
    assert not [line for line in lines if line.startswith(("xrzp", "xrzn"))]


# the one-stage loop: cmc is a cascoded diode, biased by a replica of one folding node
REPLICA_CASE = Path(__file__).parent / "cases" / "ota1_replica.toml"
# the sizer's fingers for that design file
REPLICA_FINGERS = {
    "mphdr": 13, "mptail": 35, "mpinp": 13, "mpinn": 13, "mnsinkn": 20, "mnsinkp": 20, "mncasn": 12, "mncasp": 12,
    "mncgn": 4, "mncgp": 4, "mpbdn": 1, "mpbdp": 1, "mpbmn": 1, "mpbmp": 1, "mpvbg": 2, "mnvbg": 6, "mncompn": 1,
    "mncompp": 1, "mpcmn": 12, "mpcmp": 12, "mpcasn": 20, "mpcasp": 20, "mpshp": 4, "mpshn": 4, "mpshr": 4,
    "mpcmd": 3, "mpcmk": 5,
}


@pytest.fixture(scope="module")
def replica(design_tables):
    choices = sizing.CellChoices("ota1_core", render.load_design(REPLICA_CASE)["ota1_core"])
    sizer = sizing.Sizer(Lookup(design_tables), load_spec(ROOT / "signoff" / "ota1.limits.toml"), choices)
    model = sizer.model(REPLICA_FINGERS)
    return model, sizer, model.operating_point(sizer.corner)


def test_replica_case_is_the_replica_kind():
    choices = sizing.CellChoices("ota1_core", render.load_design(REPLICA_CASE)["ota1_core"])
    assert choices.cmfb == "shifted_replica" and choices.common_gate


def test_cmc_balances_diode_replica_and_cmfb(replica):
    model, _, point = replica
    devices, nodes = point.devices, point.nodes
    assert model.replica
    # the replica's gate device carries its sink's current less its source's
    gate = devices["mnrs"].current - devices["mprp"].current
    assert devices["mnrc"].current == pytest.approx(gate, rel=1e-3)
    # at cmc the diode and the mirror feed the replica and the reference devices
    into = devices["mpcmd"].current + devices["mpcmm"].current
    out = devices["mnrc"].current + devices["mncmra"].current + devices["mncmrb"].current
    assert into == pytest.approx(out, rel=2e-3)
    assert nodes["vbg"] - nodes["rf"] == pytest.approx(devices["mnrc"].vgs, abs=1e-6)


def test_cascoded_diode_sits_at_the_steered_sources_vds(replica):
    _, _, point = replica
    devices = point.devices
    assert devices["mpcmd"].vds == pytest.approx(devices["mpcmn"].vds, abs=0.01)
    # so the steered sources carry four times the diode's current, as their fingers, within a few percent
    ratio = devices["mpcmn"].current / devices["mpcmd"].current
    assert ratio == pytest.approx(12 / 3, rel=0.05)


def test_replica_node_sits_near_the_folding_nodes(replica):
    _, _, point = replica
    assert point.nodes["rf"] == pytest.approx(point.nodes["foldn"], abs=0.01)


def test_replica_holds_the_common_mode_near_vcm(replica):
    model, sizer, point = replica
    assert abs(point.nodes["shift"]) < 0.015
    # an unbalanced replica moves it: a sink finger more pulls cmc down and the outputs up
    sizes = dict(model.sizes, mnrs=model.sizes["mnrs"][:2] + (6,) + model.sizes["mnrs"][3:])
    heavier = common_gate.CommonGateCascode(model.lookup, sizes, model.lines, model.vcmi, model.passives)
    assert heavier.operating_point(sizer.corner).nodes["shift"] > point.nodes["shift"] + 0.005


def test_starved_replica_is_named(replica):
    model, sizer, _ = replica
    sizes = dict(model.sizes, mprp=model.sizes["mprp"][:2] + (12,) + model.sizes["mprp"][3:])
    starved = common_gate.CommonGateCascode(model.lookup, sizes, model.lines, model.vcmi, model.passives)
    with pytest.raises(folded.SolveError, match=r"the replica's source carries .* more than its sink"):
        starved.operating_point(sizer.corner)


def test_partial_replica_is_named(replica):
    model, _, _ = replica
    sizes = {name: size for name, size in model.sizes.items() if name != "mnrc"}
    with pytest.raises(folded.SolveError, match=r"the replica CMFB has .* but no mnrc"):
        common_gate.CommonGateCascode(model.lookup, sizes, model.lines, model.vcmi, model.passives)


def test_replica_kind_still_needs_its_compensation_free_groups():
    design = render.load_design(REPLICA_CASE)["ota1_core"]
    broken = dict(design, fixed={name: entry for name, entry in design["fixed"].items() if name != "mprp"})
    with pytest.raises(sizing.SizingError, match=r"cmfb 'shifted_replica' needs group replica_source \(mprp\)"):
        sizing.CellChoices("ota1_core", broken)


def test_template_draws_the_replica_and_no_compensation():
    lines = drawn_lines(REPLICA_CASE, REPLICA_FINGERS)
    assert "xmpcmd cmd cmc vddi vdd sg13_lv_pmos w=6u l=0.13u ng=3" in lines
    assert "xmpcmk cmc pcas cmd vdd sg13_lv_pmos w=10u l=0.5u ng=5" in lines
    assert "xmnrs rf nbias vss vss sg13_lv_nmos w=10u l=1.0u ng=5" in lines
    assert "xmprp rf pbias vddi vdd sg13_lv_pmos w=10u l=1.0u ng=5" in lines
    assert "xmnrc cmc vbg rf vss sg13_lv_nmos w=18u l=4.0u ng=9" in lines
    assert "xmpcmm cmc cmx vddi vdd sg13_lv_pmos w=24u l=0.13u ng=12" in lines
    assert not [line for line in lines if line.startswith(("xccp", "xccn", "xrzp", "xrzn"))]
