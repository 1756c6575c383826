import json
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "gilbert" / "sizing.json"

ACTIV, GATPOLY, PSD, POLYRES = (1, 0), (5, 0), (14, 0), (128, 0)
METAL3, METAL3_TEXT = (30, 0), (30, 25)


def draw(sizing_path, out):
    return subprocess.run([sys.executable, "-m", "glamix.cli", "layout", str(sizing_path), "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / "gilbert.gds"
    done = draw(SIZING, out)
    assert done.returncode == 0, done.stderr
    drawn = db.Layout()
    drawn.read(str(out))
    return drawn


def region(drawn, cell, layer):
    return db.Region(cell.begin_shapes_rec(drawn.layer(*layer)))


def transistors(drawn):
    """(model, total width, length, fingers) of every instance with gates, read from Activ and GatPoly."""
    found = []
    top = drawn.top_cell()
    for instance in top.each_inst():
        cell = instance.cell
        gates = (region(drawn, cell, GATPOLY) & region(drawn, cell, ACTIV)).merged()
        if gates.is_empty():
            continue
        boxes = [polygon.bbox() for polygon in gates.each()]
        lengths = {box.width() for box in boxes}
        assert len(lengths) == 1, f"{cell.name}: fingers of unequal length"
        model = "sg13_lv_pmos" if not (gates - region(drawn, cell, PSD)).merged().count() else "sg13_lv_nmos"
        width = sum(box.height() for box in boxes) * drawn.dbu
        found.append((model, round(width, 3), round(lengths.pop() * drawn.dbu, 3), len(boxes)))
    return found


def test_transistors_equal_sizing(layout):
    sizing = json.loads(SIZING.read_text())
    wanted = Counter((device["model"], round(device["w"], 3), round(device["l"], 3), device["ng"])
                     for device in sizing["devices"].values() if device["model"] != "rppd")
    assert Counter(transistors(layout)) == wanted


def test_loads_equal_sizing(layout):
    sizing = json.loads(SIZING.read_text())
    wanted = Counter((device["w"], device["l"]) for device in sizing["devices"].values() if device["model"] == "rppd")
    bodies = region(layout, layout.top_cell(), POLYRES).merged()
    drawn = Counter((round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))
                    for box in (polygon.bbox() for polygon in bodies.each()))
    assert drawn == wanted


def test_every_port_labelled_on_metal(layout):
    sizing = json.loads(SIZING.read_text())
    top = layout.top_cell()
    metal = db.Region(top.shapes(layout.layer(*METAL3)))
    labels = {}
    for shape in top.shapes(layout.layer(*METAL3_TEXT)).each():
        point = shape.text.trans.disp
        labels[shape.text.string] = metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count()
    assert sorted(labels) == sorted(sizing["ports"])
    assert all(count == 1 for count in labels.values()), labels


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("{ not json", "not valid JSON"),
])
def test_bad_sizing_fails_without_gds(tmp_path, text, message):
    sizing = tmp_path / "sizing.json"
    if text is not None:
        sizing.write_text(text)
    out = tmp_path / "gilbert.gds"
    done = draw(sizing, out)
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()


def test_floorplan_refusal_fails_without_gds(tmp_path):
    sizing = json.loads(SIZING.read_text())
    sizing["devices"]["M1"]["nets"][3] = "VDD"
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    out = tmp_path / "gilbert.gds"
    done = draw(path, out)
    assert done.returncode != 0
    assert "M1: bulk VDD is not VSS" in done.stderr + done.stdout
    assert not out.exists()
