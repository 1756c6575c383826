import json
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from glamix import cli, netlist
from glamix.sizing import design, gilbert, reach
from glamix.sizing.errors import SizingRefused

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "gilbert" / "sizing.json"

WANTED = {"gain_db": 3.0, "ifbw_mhz": 180.0, "lo_load_pf": 2.0, "feedthrough": 0.0253, "dc_error_pct": 4.0}


def row(fingers, untrimmed, trimmed, **changed):
    found = {"quad_fingers": fingers, "load_width": 4.0, "untrimmed_pct": untrimmed, "trimmed_pct": trimmed,
             "feedthrough": 0.016, "gain_db": 3.5, "ifbw_mhz": 200.0, "lo_load_pf": 1.8, "gate_area_um2": 11000.0,
             "layout_area_um2": 60700.0}
    found.update(changed)
    return found


@pytest.mark.parametrize("changed, missed", [
    ({"gain_db": 2.99}, "gain"),
    ({"ifbw_mhz": 179.9}, "IF bandwidth"),
    ({"lo_load_pf": 2.01}, "LO load"),
    ({"feedthrough": 0.0254}, "feedthrough"),
])
def test_a_row_just_past_a_target_misses_it(changed, missed):
    assert reach.misses(row(24, 10.0, 3.0, **changed), WANTED) == [missed]


def test_a_row_on_every_target_misses_none():
    assert reach.misses(row(24, 10.0, 3.0, gain_db=3.0, ifbw_mhz=180.0, lo_load_pf=2.0, feedthrough=0.0253),
                        WANTED) == []
    assert reach.misses({"quad_fingers": 8, "load_width": 2.0, "refused": "headroom"}, WANTED) == ["refused"]


def test_the_least_error_inside_the_targets_is_found_in_either_order():
    rows = [row(20, 12.0, 4.2), row(24, 11.0, 3.9), row(32, 9.0, 3.5, ifbw_mhz=170.0)]
    for ordered in (rows, rows[::-1]):
        found = reach.conclusion(ordered, WANTED)
        assert found["inside"] == 2
        assert found["least_untrimmed"]["quad_fingers"] == 24 and found["least_trimmed"]["quad_fingers"] == 24
        assert found["trim"] is True


def test_no_trim_when_the_untrimmed_cell_meets_the_target():
    found = reach.conclusion([row(24, 3.9, 2.0), row(20, 4.1, 2.2)], WANTED)
    assert found["trim"] is False
    assert "no trim is needed" in reach.summary([row(24, 3.9, 2.0)], WANTED)


def test_no_row_inside_the_targets_is_said():
    rows = [row(32, 9.0, 3.5, ifbw_mhz=170.0), {"quad_fingers": 8, "load_width": 2.0, "refused": "headroom"}]
    assert reach.conclusion(rows, WANTED)["least_untrimmed"] is None
    assert reach.summary(rows, WANTED).startswith("No sizing")
    assert "refused: headroom" in reach.table(rows, WANTED)


def test_table_gives_gate_and_layout_area():
    lines = reach.table([row(24, 11.0, 3.9), {"quad_fingers": 8, "load_width": 2.0, "refused": "headroom"}],
                        WANTED).splitlines()
    assert "| 1.80 | 11000 | 60700 | none |" in lines[2]
    assert all(line.count("|") == lines[0].count("|") for line in lines)


# LAYOUT AREA PER GATE
TWO_DEVICES = {"cell": "gilbert", "ports": netlist.PORTS, "bias": {"ibias_ua": 20, "v_locm": 0.56, "v_rfcm": 0.38},
               "devices": {"M1": {"role": "quad", "model": "sg13_lv_nmos", "w": 10.0, "l": 0.5, "ng": 1,
                                  "nets": ["IFN", "LOP", "SA", "VSS"]},
                           "RLP": {"role": "load", "model": "rppd", "w": 2.0, "l": 10.0,
                                   "nets": ["VDD", "IFP", "VSS"]}}}


def gds(path, cell_name="gilbert", boxes=((0, 0, 100, 50), (150, -10, 160, 0))):
    """A layout of bare boxes, corners in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    layer = layout.layer(1, 0)
    for left, bottom, right, top in boxes:
        cell.shapes(layer).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


@pytest.fixture
def two_devices(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(TWO_DEVICES))
    return path


def test_layout_per_gate_by_hand(tmp_path, two_devices):
    # bounding box 160 x 60 um over 10 x 0.5 + 2 x 10 um2 of gate
    assert reach.layout_per_gate(gds(tmp_path / "cell.gds"), two_devices) == pytest.approx(9600 / 25, rel=1e-9)


def test_layout_per_gate_of_the_drawn_cell(tmp_path):
    out = tmp_path / "gilbert.gds"
    done = subprocess.run([sys.executable, "-m", "glamix.cli", "layout", str(SIZING), "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    # 408.24 x 151.36 um (61,791 um2) over 12,063.01 um2 of gate and rppd body, both trims included
    assert reach.layout_per_gate(out, SIZING) == pytest.approx(408.24 * 151.36 / 12063.01, rel=1e-4)


def test_a_missing_layout_fails(tmp_path, two_devices):
    with pytest.raises(reach.ReachError, match="missing; make layout draws it"):
        reach.layout_per_gate(tmp_path / "gilbert.gds", two_devices)


def test_a_garbled_layout_fails(tmp_path, two_devices):
    path = tmp_path / "gilbert.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(reach.ReachError, match="cannot read"):
        reach.layout_per_gate(path, two_devices)


def test_a_layout_without_the_cell_fails(tmp_path, two_devices):
    with pytest.raises(reach.ReachError, match="has no cell gilbert"):
        reach.layout_per_gate(gds(tmp_path / "other.gds", cell_name="mixer"), two_devices)


def test_an_empty_cell_fails(tmp_path, two_devices):
    with pytest.raises(reach.ReachError, match="is empty"):
        reach.layout_per_gate(gds(tmp_path / "empty.gds", boxes=()), two_devices)


def test_reach_stops_before_the_scan_without_a_layout(tmp_path, monkeypatch):
    monkeypatch.setattr(reach, "scan", lambda *arguments, **options: pytest.fail("the scan ran without a layout"))
    with pytest.raises(SystemExit, match="glamix reach: layout .* is missing"):
        cli.main(["reach", str(ROOT / "designs" / "gilbert" / "targets.toml"), "--gds", str(tmp_path / "none.gds"),
                  "--out", str(tmp_path / "reach.md")])


def test_a_gain_solve_that_does_not_settle_is_a_refused_row(monkeypatch):
    root = Path(__file__).resolve().parents[1]
    targets_path = root / "designs" / "gilbert" / "targets.toml"
    targets = gilbert.load_targets(targets_path)
    sizing = json.loads((root / "designs" / "gilbert" / "sizing.json").read_text())

    def unsettled(circuit, v_locm, v_rfcm):
        raise SizingRefused("the operating point", circuit.corner.name, "IFP", "did not settle in 12 rounds")

    monkeypatch.setattr(gilbert, "size", lambda *args, **keywords: sizing)
    monkeypatch.setattr(reach, "Tables", lambda folder: None)
    monkeypatch.setattr(gilbert, "Circuit", lambda devices, tables, corner, reference: SimpleNamespace(corner=corner))
    monkeypatch.setattr(design, "static_gain_db", unsettled)
    found = reach.evaluate(targets_path, targets, "no tables", root / "signoff" / "gilbert.limits.toml",
                           {"gain_corners": ["ff_hot"]}, "unused", 5.5, 24, 4.0)
    assert found["refused"] == "the operating point cannot be met at ff_hot (IFP): did not settle in 12 rounds"
