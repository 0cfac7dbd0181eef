import io
import json
import subprocess

import numpy as np
import pytest
from conftest import CASES

from easystart_sizer import cli, render, tables
from easystart_sizer import kit as kits


def test_default_grid_steps():
    grid = tables.load_grid()
    fine = grid.vds[grid.vds <= 0.4 + 1e-9]
    coarse = grid.vds[grid.vds > 0.4 + 1e-9]
    assert np.allclose(np.diff(fine), 0.01) and fine[-1] == pytest.approx(0.4)
    assert np.allclose(np.diff(coarse), 0.05) and coarse[0] == pytest.approx(0.45) and coarse[-1] >= 1.32
    assert np.allclose(np.diff(grid.vgs), 0.01) and grid.vgs[0] == 0 and grid.vgs[-1] == pytest.approx(1.32)
    assert grid.vsb == (0.0, 0.15, 0.3, 0.6)
    assert grid.lengths_um[0] == 0.13 and grid.lengths_um[-1] == 10.0 and 11 <= len(grid.lengths_um) <= 14
    assert grid.finger_um == render.FINGER_UM and grid.devices == render.MODELS


def test_default_set_holds_every_corner_and_crossing():
    grid = tables.load_grid()
    default = tables.select_corners(grid, ["default"])
    wanted = {
        "tt_27c": ("mos_tt", 27), "ss_27c": ("mos_ss", 27), "ff_27c": ("mos_ff", 27),
        "sf_27c": ("mos_sf", 27), "fs_27c": ("mos_fs", 27),
        "ss_125c": ("mos_ss", 125), "ff_m40c": ("mos_ff", -40),
        "ss_m40c": ("mos_ss", -40), "ff_125c": ("mos_ff", 125),
        "tt_m40c": ("mos_tt", -40), "tt_125c": ("mos_tt", 125),
    }
    assert {name: grid.corners[name] for name in default} == wanted
    assert set(tables.select_corners(grid, ["ci"])) <= set(default)


def test_stored_table(small_tables):
    with np.load(small_tables / "sg13_lv_pmos_ss_125c.npz") as stored:
        meta = json.loads(str(stored["meta"]))
        assert stored["gm"].dtype == np.float32
        assert stored["gm"].shape == (2, 4, len(meta["vds"]), len(meta["vgs"]))
    assert meta["kit"] == "ihp-sg13g2" and meta["kit_version"] == kits.kit_version()
    assert (meta["library"], meta["section"], meta["temp"]) == (kits.MOS_LIBRARY, "mos_ss", 125)
    assert meta["lengths_um"] == [0.5, 10.0] and meta["finger_um"] == 2.0


def test_failing_deck_stops_the_build(tmp_path):
    grid = tables.load_grid(CASES / "grid_bad_section.toml")
    stale = tables.table_path(tmp_path, "sg13_lv_nmos", "nokit_27c")
    stale.write_bytes(b"left by an earlier build")
    with pytest.raises(tables.TableError, match=r"deck sg13_lv_nmos_nokit_27c_l0u50_vsb0v00 failed"):
        tables.build(grid, ["nokit_27c"], tmp_path, jobs=2)
    assert not list(tmp_path.glob("*.npz"))


def deck_raw(tmp_path, grid, deck):
    source = tmp_path / f"{deck.name}.sp"
    source.write_text(tables.deck_text(grid, deck, kits.kit_file(kits.MOS_LIBRARY)))
    raw = tmp_path / f"{deck.name}.raw"
    subprocess.run(["ngspice", "-b", "--no-spiceinit", "-r", raw.name, source.name], cwd=tmp_path,
                   capture_output=True, check=True)
    return raw


def test_truncated_raw_file(tmp_path):
    grid = tables.load_grid(CASES / "grid_bad_section.toml")
    deck = tables.Deck("sg13_lv_nmos", "tt_27c", 0.5, 0.0)
    raw = deck_raw(tmp_path, grid, deck)
    assert tables.read_deck(raw, grid, deck)["id"].shape == (len(grid.vds), len(grid.vgs))
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(tables.TableError, match=r"deck sg13_lv_nmos_tt_27c_l0u50_vsb0v00: "):
        tables.read_deck(raw, grid, deck)


def test_raw_file_of_another_grid(tmp_path):
    grid = tables.load_grid(CASES / "grid_bad_section.toml")
    deck = tables.Deck("sg13_lv_pmos", "tt_27c", 0.5, 0.15)
    raw = deck_raw(tmp_path, grid, deck)
    other = tables.load_grid(CASES / "grid_small.toml")
    shifted = tables.Grid(**{**other.__dict__, "vgs": other.vgs + 0.005})
    with pytest.raises(tables.TableError, match=r"deck sg13_lv_pmos_tt_27c_l0u50_vsb0v15: swept voltages"):
        tables.read_deck(raw, shifted, deck)


def test_garbled_grid_file(tmp_path):
    garbled = tmp_path / "grid.toml"
    garbled.write_text((CASES / "grid_small.toml").read_text().replace("[vgs]", "[vgs"))
    with pytest.raises(tables.TableError, match=r"grid\.toml: "):
        tables.load_grid(garbled)


def test_grid_file_without_vds(tmp_path):
    cut = tmp_path / "grid.toml"
    cut.write_text((CASES / "grid_small.toml").read_text().replace("[[vds]]", "[[unused]]"))
    with pytest.raises(tables.TableError, match=r"grid\.toml: missing or malformed entry 'vds'"):
        tables.load_grid(cut)


def test_unknown_corner():
    grid = tables.load_grid(CASES / "grid_small.toml")
    with pytest.raises(tables.TableError, match=r"no corner or set named ff_125c"):
        tables.select_corners(grid, ["tt_27c", "ff_125c"])


def test_grid_of_the_made_up_kit(tmp_path, capsys):
    other = tmp_path / "grid.toml"
    other.write_text((CASES / "grid_small.toml").read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    arguments = ["tables", "--grid", str(other), "--corners", "tt_27c", "--out", str(tmp_path / "out")]
    assert cli.main(arguments) == 2
    assert "kit nokit: the tool has device models and corners for ihp-sg13g2 only" in capsys.readouterr().err


def test_progress_lines_off_a_terminal():
    stream = io.StringIO()
    show = cli.progress_bar("tables", stream)
    for done in range(0, 21):
        show(done, 20)
    lines = stream.getvalue().splitlines()
    assert lines[0] == "tables: 0/20 decks, 20 left"
    assert lines[-1] == "tables: 20/20 decks, 0 left"
    assert len(lines) == 11


def test_failing_deck_through_the_command(tmp_path, capsys):
    arguments = ["tables", "--grid", str(CASES / "grid_bad_section.toml"), "--corners", "nokit_27c",
                 "--out", str(tmp_path), "--jobs", "1"]
    assert cli.main(arguments) == 2
    assert "deck sg13_lv_nmos_nokit_27c_l0u50_vsb0v00 failed (ngspice exit 1)" in capsys.readouterr().err
