import re
from pathlib import Path

import pytest

from easystart_sizer import layout, render

CASE = Path(__file__).parent / "cases" / "layout" / "shifted_cmfb.spice"


def plan(text=None):
    text = text or CASE.read_text()
    return layout.plan_cell(
        "shifted_cmfb", render.netlist_devices(text), render.subckt_ports(text, "shifted_cmfb"),
        passives=render.netlist_passives(text),
    )


def straps(plan, net):
    return [strap for _, strap in plan.ends if strap.net == net] + [strap for strap in plan.leads if strap.net == net]


@pytest.mark.parametrize("net, count", [("vcm", 2), ("z", 2)])
def test_net_of_passives_only_gets_a_track(net, count):
    planned = plan()
    assert net in planned.lower.tracks and net not in planned.upper.tracks
    found = straps(planned, net)
    assert len(found) == count
    left, right = planned.track_ends("lower", net)
    for strap in found:
        assert strap.track == planned.lower.tracks[net]
        assert left <= strap.x <= right


def test_joint_of_a_chain_gets_no_track():
    planned = plan()
    assert "rshr_1" not in planned.lower.tracks
    assert len(planned.jumpers) == 1


def test_joint_with_a_plate_splits_the_chain():
    planned = plan(CASE.read_text().replace("xcbr sr vcm", "xcbr rshr_1 vcm"))
    assert "rshr_1" in planned.lower.tracks
    assert planned.jumpers == []
    assert len(straps(planned, "rshr_1")) == 3


def test_port_on_passives_only_is_labelled_on_its_track():
    tcl = layout.cell_tcl(plan(), "test")
    ports = render.subckt_ports(CASE.read_text(), "shifted_cmfb")
    found = re.findall(r"^label (\S+) c metal3\nport make (\d+)$", tcl, re.MULTILINE)
    assert found == [(name, str(index)) for index, name in enumerate(ports, 1)]


@pytest.mark.parametrize("edits, message", [
    ([("xcc z out cap_cmim w=4u l=4u\n", "")], r"shifted_cmfb\.rz: net z reaches no track"),
    ([("xrz cmc z", "xrz cmc out"), ("xcc z out", "xcc y out")], r"shifted_cmfb\.cc: plate net y reaches no track"),
])
def test_lone_end_fails(edits, message):
    text = CASE.read_text()
    for old, new in edits:
        text = text.replace(old, new)
    with pytest.raises(layout.LayoutError, match=message):
        plan(text)


def test_resistor_loop_fails():
    loop = "xra p q vss rppd w=0.5u l=20u\nxrb q p vss rppd w=0.5u l=20u\n.ends"
    with pytest.raises(layout.LayoutError, match=r"shifted_cmfb\.ra: resistor loop with no end on a track"):
        plan(CASE.read_text().replace(".ends", loop))


@pytest.mark.parametrize("track, width", [(0.5, layout.PAD), (0.51, layout.STRAP), (-0.4, layout.PAD)])
def test_short_strap_as_wide_as_its_pads(track, width):
    assert layout.Strap("n", 0.0, 0.0, "lower", track).width == width


@pytest.mark.parametrize("second, meets", [((5.0, 0.8), True), ((5.0, 1.51), False), ((-2.0, -0.6), True)])
def test_straps_from_both_ends_of_one_segment(second, meets):
    first = layout.Strap("a", 0.0, -1.0, "lower", 1.0)
    y, track = second
    assert layout.meet(first, layout.Strap("b", 0.0, y, "upper", track)) == meets


def test_single_segment_whose_straps_meet_fails():
    with pytest.raises(layout.LayoutError, match=r"shifted_cmfb\.rz: the straps from both ends would meet"):
        plan(CASE.read_text().replace("xrz cmc z", "xrz z cmc"))
