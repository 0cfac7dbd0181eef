import json
import math
import shutil

import numpy as np
import pytest
from conftest import operating_point, printed, run_ngspice

from easystart_sizer import kit as kits
from easystart_sizer.lookup import Lookup, peak_index
from easystart_sizer.tables import TableError

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# points midway between grid nodes in vgs and vds, and off the vsb nodes
MIDWAY = [
    (NMOS, "ss_125c", 0.5, 0.455, 0.175, 0.0),
    (PMOS, "ss_125c", 0.5, 0.455, 0.175, 0.0),
    (NMOS, "ss_125c", 10.0, 0.405, 0.175, 0.0),
    (PMOS, "ss_125c", 10.0, 0.505, 0.175, 0.0),
    (NMOS, "tt_27c", 0.5, 0.305, 0.235, 0.075),
    (PMOS, "tt_27c", 10.0, 0.605, 0.725, 0.45),
    (NMOS, "ss_m40c", 10.0, 0.555, 0.315, 0.225),
    (PMOS, "ss_m40c", 0.5, 0.855, 0.095, 0.525),
    (NMOS, "tt_27c", 0.5, 1.155, 0.675, 0.0),
]


def ratios(values):
    return {
        "gm_id": values["gm"] / values["id"],
        "id_w": values["id"] / 2e-6,
        "gm_gds": values["gm"] / values["gds"],
        "ft": values["gm"] / (2 * math.pi * values["cgg"]),
    }


def off_by(table, simulated):
    errors = {name: table[name] / simulated[name] - 1 for name in simulated}
    print(" ".join(f"{name} {100 * error:+.2f}%" for name, error in errors.items()))
    return errors


@pytest.mark.parametrize("device, corner, length, vgs, vds, vsb", MIDWAY)
def test_table_against_operating_point(small_tables, tmp_path, device, corner, length, vgs, vds, vsb):
    table = Lookup(small_tables).at_vgs(device, corner, length, vds, vsb, vgs)
    simulated = ratios(operating_point(tmp_path, device, corner, length, vgs, vds, vsb))
    errors = off_by(table, simulated)
    assert all(abs(error) < 0.02 for error in errors.values()), errors


@pytest.mark.xfail(
    strict=True,
    reason="listed miss: a 10 um PMOS at ss -40 C, vgs 0.305 V, vds 1.025 V, vsb 0.45 V read gm/gds 2.4% high;"
    " the lookup now refuses the point, which lies below the gm/ID peak of its vsb nodes",
)
def test_long_pmos_weak_inversion_high_vds(small_tables, tmp_path):
    args = (PMOS, "ss_m40c", 10.0, 0.305, 1.025, 0.45)
    table = Lookup(small_tables).at_vgs(args[0], args[1], args[2], args[4], args[5], args[3])
    errors = off_by(table, ratios(operating_point(tmp_path, *args)))
    assert all(abs(error) < 0.02 for error in errors.values()), errors


@pytest.mark.parametrize("device, fingers", [(NMOS, 8), (PMOS, 8), (NMOS, 3), (PMOS, 24)])
def test_device_of_2um_fingers(small_tables, tmp_path, device, fingers):
    table = Lookup(small_tables).at_vgs(device, "tt_27c", 0.5, 0.175, 0.0, 0.505, fingers=fingers)
    drawn = operating_point(
        tmp_path, device, "tt_27c", 0.5, 0.505, 0.175, 0.0, width_um=2.0 * fingers, fingers=fingers
    )
    per_finger = {name: value / fingers for name, value in drawn.items() if name != "vth"}
    errors = off_by(table, ratios(per_finger))
    assert all(abs(error) < 0.02 for error in errors.values()), errors


@pytest.mark.parametrize("fingers", [1, 2, 3, 8, 11])
def test_drain_capacitance_of_fingers(small_tables, tmp_path, fingers):
    table = Lookup(small_tables).at_vgs(NMOS, "tt_27c", 0.5, 0.175, 0.0, 0.505, fingers=fingers)
    drawn = operating_point(tmp_path, NMOS, "tt_27c", 0.5, 0.505, 0.175, 0.0, width_um=2.0 * fingers, fingers=fingers)
    error = table["cdd"] / (drawn["cdd"] / fingers) - 1
    print(f"cdd, {fingers} fingers: {100 * error:+.2f}%")
    assert abs(error) < 0.02


@pytest.mark.parametrize("device, fingers", [(NMOS, 3), (PMOS, 8)])
def test_capacitance_matrix_against_operating_point(small_tables, tmp_path, device, fingers):
    table = Lookup(small_tables).at_vgs(device, "tt_27c", 0.5, 0.175, 0.15, 0.505, fingers=fingers)
    sign = -1 if device.endswith("pmos") else 1
    keys = ("cdg", "cds", "csg", "csd", "css", "cgsol", "cgdol", "cjs")
    prints = "\n".join(f"print @n.xm.n{device}[{key}]" for key in keys)
    output = run_ngspice(
        tmp_path, "matrix",
        f".lib {kits.kit_file(kits.MOS_LIBRARY)} mos_tt\n.temp 27\n"
        f"vg g 0 {sign * 0.505}\nvd d 0 {sign * 0.175}\nvb b 0 {-sign * 0.15}\n"
        f"xm d g 0 b {device} w={2 * fingers}u l=0.5u ng={fingers}\n.control\nop\n{prints}\n.endc",
    )
    drawn = {key: printed(output, f"@n.xm.n{device}[{key}]") / fingers for key in keys}
    simulated = {
        "cdg": drawn["cdg"] + drawn["cgdol"],
        "csg": drawn["csg"] + drawn["cgsol"],
        "css": drawn["css"] + drawn["cgsol"] + drawn["cjs"],
    }
    errors = {name: table[name] / value - 1 for name, value in simulated.items()}
    print(" ".join(f"{name} {100 * error:+.2f}%" for name, error in errors.items()))
    assert all(abs(error) < 0.02 for error in errors.values()), errors
    # the off-diagonal source and drain terms are small and can change sign, so they are held absolutely
    for name in ("cds", "csd"):
        assert table[name] == pytest.approx(drawn[name], abs=0.02 * simulated["css"])


@pytest.mark.parametrize("device, corner, length, vds, vsb, gm_id", [
    (NMOS, "ss_125c", 0.5, 0.175, 0.0, 15.0),
    (PMOS, "tt_27c", 10.0, 0.3, 0.1, 22.0),
    (NMOS, "ss_m40c", 10.0, 0.25, 0.45, 8.0),
])
def test_inverse_against_operating_point(small_tables, tmp_path, device, corner, length, vds, vsb, gm_id):
    lookup = Lookup(small_tables)
    vgs = lookup.vgs_for(device, corner, length, vds, vsb, gm_id)
    simulated = ratios(operating_point(tmp_path, device, corner, length, vgs, vds, vsb))
    assert simulated["gm_id"] == pytest.approx(gm_id, rel=0.02)
    assert lookup.id_w_for(device, corner, length, vds, vsb, gm_id) == pytest.approx(simulated["id_w"], rel=0.02)


@pytest.mark.parametrize("field, value, inside", [
    ("vgs", -0.001, False), ("vgs", 1.319, True), ("vgs", 1.321, False),
    ("vds", 0.009, False), ("vds", 0.011, True), ("vds", 1.349, True), ("vds", 1.351, False),
    ("vsb", -0.001, False), ("vsb", 0.001, True), ("vsb", 0.599, True), ("vsb", 0.601, False),
])
def test_grid_edges(small_tables, field, value, inside):
    bias = {"vgs": 0.6, "vds": 0.3, "vsb": 0.0, field: value}
    query = lambda: Lookup(small_tables).at_vgs(NMOS, "tt_27c", 0.5, bias["vds"], bias["vsb"], bias["vgs"])
    if inside:
        assert query()["id"] > 0
    else:
        with pytest.raises(TableError, match=rf"sg13_lv_nmos_tt_27c\.npz: {field} .* is outside"):
            query()


@pytest.mark.parametrize("device, corner", [(NMOS, "tt_27c"), (PMOS, "ss_m40c")])
def test_below_the_gm_id_peak(small_tables, device, corner):
    lookup = Lookup(small_tables)
    curve = lookup.curve(device, corner, 10.0, 0.5, 0.6)
    peak = curve["vgs"][peak_index(curve["gm_id"])]
    assert 0.0 < peak < 0.5
    assert lookup.at_vgs(device, corner, 10.0, 0.5, 0.6, peak + 0.001)["gm_id"] > 10
    with pytest.raises(TableError, match=r"vgs .* is below the .* V where gm/ID peaks"):
        lookup.at_vgs(device, corner, 10.0, 0.5, 0.6, peak - 0.001)


def test_gm_id_edges(small_tables):
    lookup = Lookup(small_tables)
    low, high = lookup.gm_id_range(PMOS, "ss_125c", 0.5, 0.3, 0.0)
    assert 1 < low < 5 < 20 < high < 40
    for gm_id in (low * 1.001, high * 0.999):
        assert lookup.at_gm_id(PMOS, "ss_125c", 0.5, 0.3, 0.0, gm_id)["gm_id"] == pytest.approx(gm_id, rel=1e-6)
    for gm_id in (low * 0.999, high * 1.001):
        with pytest.raises(TableError, match=r"sg13_lv_pmos_ss_125c\.npz: gm/ID .* is outside .* reaches"):
            lookup.at_gm_id(PMOS, "ss_125c", 0.5, 0.3, 0.0, gm_id)


def test_length_off_the_grid(small_tables):
    with pytest.raises(TableError, match=r"no length 1 um in sg13_lv_nmos tt_27c \(lengths: 0.5, 10 um\)"):
        Lookup(small_tables).at_vgs(NMOS, "tt_27c", 1.0, 0.3, 0.0, 0.6)


def test_corner_of_the_specification_names_its_table(small_tables):
    lookup = Lookup(small_tables)
    assert lookup.at_vgs(NMOS, "ss_1v08_125c", 0.5, 0.3, 0.0, 0.6) == lookup.at_vgs(NMOS, "ss_125c", 0.5, 0.3, 0.0, 0.6)


@pytest.mark.parametrize("order", [["tt_27c", "ss_125c"], ["ss_125c", "tt_27c"]])
def test_worst_corner_in_either_order(small_tables, order):
    lookup = Lookup(small_tables)
    slow = lookup.at_gm_id(NMOS, "ss_125c", 0.5, 0.3, 0.0, 15)["ft"]
    typical = lookup.at_gm_id(NMOS, "tt_27c", 0.5, 0.3, 0.0, 15)["ft"]
    assert slow < 0.9 * typical
    assert lookup.worst("ft", NMOS, order, 0.5, 0.3, 0.0, 15) == ("ss_125c", slow)
    assert lookup.worst("ft", NMOS, order, 0.5, 0.3, 0.0, 15, least=False) == ("tt_27c", typical)


def test_missing_table(small_tables):
    with pytest.raises(TableError, match=r"sg13_lv_nmos_ff_125c\.npz: no table for sg13_lv_nmos at ff_125c"):
        Lookup(small_tables).table(NMOS, "ff_125c")


def test_unknown_device(small_tables):
    with pytest.raises(TableError, match=r"no tables for device sg13_lv_nfet"):
        Lookup(small_tables).table("sg13_lv_nfet", "tt_27c")


def test_unknown_kit(small_tables):
    with pytest.raises(TableError, match=r"kit nokit: the tool has device models and corners for ihp-sg13g2 only"):
        Lookup(small_tables, kit="nokit")


def test_truncated_table(small_tables, tmp_path):
    source = small_tables / "sg13_lv_nmos_tt_27c.npz"
    data = source.read_bytes()
    (tmp_path / source.name).write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match=r"sg13_lv_nmos_tt_27c\.npz: not a readable table"):
        Lookup(tmp_path).table(NMOS, "tt_27c")


def test_table_of_another_kit_version(small_tables, tmp_path):
    with np.load(small_tables / "sg13_lv_nmos_tt_27c.npz") as stored:
        arrays = {name: stored[name] for name in stored.files}
    meta = json.loads(str(arrays["meta"]))
    meta["kit_version"] = "0123456789abcdef"
    arrays["meta"] = np.array(json.dumps(meta))
    np.savez_compressed(tmp_path / "sg13_lv_nmos_tt_27c.npz", **arrays)
    with pytest.raises(TableError, match=r"built for kit version 0123456789abcdef, the kit under PDK_ROOT is"):
        Lookup(tmp_path).table(NMOS, "tt_27c")


def test_table_of_another_device(small_tables, tmp_path):
    shutil.copy(small_tables / "sg13_lv_pmos_tt_27c.npz", tmp_path / "sg13_lv_nmos_tt_27c.npz")
    with pytest.raises(TableError, match=r"holds sg13_lv_pmos at tt_27c, not sg13_lv_nmos at tt_27c"):
        Lookup(tmp_path).table(NMOS, "tt_27c")
