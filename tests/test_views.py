from pathlib import Path

import pytest

from easystart_sizer import cli, render, views

SIZES = Path(__file__).resolve().parents[1] / "sizes" / "ota1.toml"


def test_out_folder_holds_every_group(tmp_path):
    written = views.write_views(SIZES, tmp_path / "gen")
    assert all(path.is_relative_to(tmp_path / "gen") for path in written)
    groups = {path.relative_to(tmp_path / "gen").parts[0] for path in written}
    assert groups == {"netlist", "layout", "benches"}


def test_missing_sizes_file_is_named(tmp_path, capsys):
    missing = tmp_path / "nothing.toml"
    assert cli.main(["views", str(missing), "--out", str(tmp_path / "gen")]) == 2
    assert f"{missing}: no such sizes file" in capsys.readouterr().err


def test_sizes_folder_is_named(tmp_path):
    with pytest.raises(render.DesignError, match=rf"{tmp_path}: cannot read"):
        views.write_views(tmp_path, tmp_path / "gen")


def test_sizes_of_unknown_block_is_named(tmp_path):
    other = tmp_path / "nokit.toml"
    other.write_text(SIZES.read_text())
    with pytest.raises(render.DesignError, match=r"nokit\.toml: no block named nokit"):
        views.write_views(other, tmp_path / "gen")


def test_unwritable_out_folder_is_named(tmp_path, capsys):
    blocker = tmp_path / "gen"
    blocker.write_text("a file where the output folder should be\n")
    assert cli.main(["views", str(SIZES), "--out", str(blocker)]) == 2
    error = capsys.readouterr().err
    assert f"{blocker}: cannot write netlist/ota1_core.spice there" in error


def test_cli_reports_each_file(tmp_path, capsys):
    assert cli.main(["views", str(SIZES), "--out", str(tmp_path)]) == 0
    assert f"wrote {tmp_path}/netlist/ota1_core.spice" in capsys.readouterr().out
