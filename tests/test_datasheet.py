import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402


def test_place_is_split_into_corner_and_labels():
    assert datasheet.split_where("ss_cold cm=0.85 fast=0") == ("ss_cold", "slow 0.85 V")
    assert datasheet.split_where("tt fast=1, sigma of 40 samples") == ("tt", "fast sigma of 40 samples")
    assert datasheet.split_where("ss_hot ramp=1u") == ("ss_hot", "ramp=1u")


def test_cells_keep_each_corner_apart():
    figures = [("tt fast=1", 2.5, "%"), ("ff_cold fast=1", 8.0, "%"), ("tt fast=0", 6.0, "%")]
    cells = datasheet.corner_cells(figures, ["tt", "ff_cold", "ss_hot"])
    assert cells == {"tt": "fast: 2.5; slow: 6", "ff_cold": "fast: 8", "ss_hot": ""}


def test_missing_figures_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nleakage_fast,tt fast=1,2.3x,%,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)
