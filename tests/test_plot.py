import sys
from pathlib import Path

import pytest

from glamix import plot, tables

EXCERPT = Path(__file__).parent / "cases" / "tables"


def test_three_charts_are_written(tmp_path):
    written = plot.write_all(EXCERPT, tmp_path / "figures")
    assert sorted(path.name for path in written) == ["ft_vs_gm_id.png", "gain_vs_gm_id.png", "gm_id_vs_id_w.png"]
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_curves_start_at_the_gm_id_peak():
    curve = tables.Tables(EXCERPT).curve("sg13_lv_pmos", "tt", 27, 0.5, 0.6, 0.0)
    points = plot.branch(curve)
    assert points["gm_id"][0] == max(curve["gm_id"])
    assert len(points["vgs"]) < len(curve["vgs"])


def test_missing_matplotlib_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    with pytest.raises(plot.PlotError, match="matplotlib is not installed"):
        plot.write_all(EXCERPT, tmp_path / "figures")


def test_missing_tables_fail(tmp_path):
    with pytest.raises(tables.TableError, match="manifest.json is missing"):
        plot.write_all(tmp_path / "none", tmp_path / "figures")


def test_off_grid_curve_is_refused():
    with pytest.raises(tables.TableError, match="vds = 0.55 is not a grid node"):
        tables.Tables(EXCERPT).curve("sg13_lv_nmos", "tt", 27, 0.5, 0.55, 0.0)
