import shutil
from pathlib import Path

import numpy
import pandas
import pytest

from glamix import tables

EXCERPT = Path(__file__).parent / "cases" / "tables"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
BIAS = {"device": NMOS, "process": "tt", "temp": 27, "length": 0.5, "vds": 0.6, "vsb": 0.0}


@pytest.fixture(scope="module")
def excerpt():
    return tables.Tables(EXCERPT)


def at(table, **changes):
    point = dict(BIAS, **changes)
    if "gm_id" not in point and "vgs" not in point:
        point["vgs"] = 0.6
    return table.lookup(**point)


def row(device, temp, length, vgs, vds, vsb):
    frame = pandas.read_csv(EXCERPT / device / "tt" / f"t{temp}_l{length:g}.csv", comment="#")
    found = frame[(frame.vgs.round(6) == vgs) & (frame.vds.round(6) == vds) & (frame.vsb.round(6) == vsb)]
    assert len(found) == 1
    return found.iloc[0]


# GRID NODES AND INTERPOLATION
def test_a_grid_node_returns_its_row(excerpt):
    found = at(excerpt)
    expected = row(NMOS, 27, 0.5, 0.6, 0.6, 0.0)
    for name in ("id_w", "gm_id", "gds_id", "ft", "vth", "vdss", "cgg"):
        assert found[name] == pytest.approx(expected[name], rel=1e-9)


def test_gm_id_and_vgs_lookups_are_inverse_on_a_node(excerpt):
    forward = at(excerpt, vgs=0.5125, vsb=0.6)
    back = at(excerpt, gm_id=forward["gm_id"], vsb=0.6)
    assert back["vgs"] == pytest.approx(0.5125, abs=1e-3)
    assert back["id_w"] == pytest.approx(forward["id_w"], rel=0.01)


def test_interpolation_is_monotone_along_gm_id(excerpt):
    sweep = [at(excerpt, device=PMOS, gm_id=value, temp=60, length=0.3, vds=0.4, vsb=0.63)
             for value in numpy.linspace(4, 20, 65)]
    vgs = numpy.array([point["vgs"] for point in sweep])
    id_w = numpy.array([point["id_w"] for point in sweep])
    assert numpy.all(numpy.diff(vgs) < 0)
    assert numpy.all(numpy.diff(id_w) < 0)
    assert [point["gm_id"] for point in sweep] == pytest.approx(numpy.linspace(4, 20, 65))


def test_temperature_is_linear_between_nodes(excerpt):
    cold, warm = at(excerpt, temp=-40), at(excerpt, temp=27)
    middle = at(excerpt, temp=-6.5)
    assert middle["id_w"] == pytest.approx((cold["id_w"] + warm["id_w"]) / 2, rel=1e-9)
    assert cold["vth"] > middle["vth"] > warm["vth"]


def test_length_is_linear_in_log_length(excerpt):
    short, long = at(excerpt, length=0.13), at(excerpt, length=0.5)
    between = numpy.sqrt(0.13 * 0.5)
    assert at(excerpt, length=between)["vth"] == pytest.approx((short["vth"] + long["vth"]) / 2, rel=1e-9)


def test_pmos_quantities_are_magnitudes(excerpt):
    found = at(excerpt, device=PMOS, vsb=0.6)
    assert found["id_w"] > 0 and found["vth"] > 0 and found["gm_id"] > 0 and found["vdss"] > 0


# RANGE OF THE TABLES
def test_vsb_of_the_rf_pair_is_found(excerpt):
    assert at(excerpt, device=PMOS, vsb=0.63)["id_w"] > 0


@pytest.mark.parametrize("axis, inside, outside", [
    ("vsb", 0.8, 0.81),
    ("vsb", 0.0, -0.1),
    ("vgs", 1.2, 1.225),
    ("vgs", 0.0, -0.025),
    ("vds", 1.2, 1.3),
    ("vds", 0.1, 0.0),
    ("length", 8.0, 8.5),
    ("length", 0.13, 0.12),
    ("temp", 125, 126),
    ("temp", -40, -41),
])
def test_edges_of_the_grid(excerpt, axis, inside, outside):
    assert at(excerpt, **{axis: inside})["id_w"] >= 0
    with pytest.raises(tables.RangeError) as failure:
        at(excerpt, **{axis: outside})
    assert failure.value.axis == axis
    assert f"{axis} = {outside:g}" in str(failure.value)


def test_gm_id_beyond_weak_inversion_is_refused(excerpt):
    with pytest.raises(tables.RangeError, match="gm_id = 45") as failure:
        at(excerpt, gm_id=45)
    assert failure.value.axis == "gm_id"


def test_gm_id_below_strong_inversion_is_refused(excerpt):
    with pytest.raises(tables.RangeError, match="gm_id = 0.5"):
        at(excerpt, gm_id=0.5)


def test_unknown_device_and_process_are_refused(excerpt):
    with pytest.raises(tables.TableError, match="nokit_nmos"):
        at(excerpt, device="nokit_nmos")
    with pytest.raises(tables.TableError, match="'ff'"):
        at(excerpt, process="ff")


def test_one_of_gm_id_and_vgs(excerpt):
    with pytest.raises(tables.TableError, match="exactly one"):
        excerpt.lookup(**BIAS)
    with pytest.raises(tables.TableError, match="exactly one"):
        excerpt.lookup(**BIAS, vgs=0.6, gm_id=10)
    with pytest.raises(tables.TableError, match="finite"):
        at(excerpt, gm_id=float("nan"))


# BAD INPUT
@pytest.fixture
def copy(tmp_path):
    target = tmp_path / "tables"
    shutil.copytree(EXCERPT, target)
    return target


def nmos_table(folder):
    return folder / NMOS / "tt" / "t27_l0.5.csv"


def test_missing_tables_fail(tmp_path):
    with pytest.raises(tables.TableError, match="make tables"):
        tables.Tables(tmp_path / "none")


def test_missing_table_file_fails(copy):
    nmos_table(copy).unlink()
    with pytest.raises(tables.TableError, match="t27_l0.5.csv is missing"):
        at(tables.Tables(copy))


def test_garbled_manifest_fails(copy):
    (copy / "manifest.json").write_text("{ not json")
    with pytest.raises(tables.TableError, match="not valid JSON"):
        tables.Tables(copy)


def test_missing_column_fails(copy):
    frame = pandas.read_csv(nmos_table(copy), comment="#").drop(columns="gds_id")
    frame.to_csv(nmos_table(copy), index=False)
    with pytest.raises(tables.TableError, match="no column 'gds_id'"):
        at(tables.Tables(copy))


def test_text_in_a_number_fails(copy):
    lines = nmos_table(copy).read_text().splitlines()
    fields = lines[100].split(",")
    fields[3] = "1.2.3"
    lines[100] = ",".join(fields)
    nmos_table(copy).write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match="garbled"):
        at(tables.Tables(copy))


def test_blank_value_outside_zero_vds_fails(copy):
    lines = nmos_table(copy).read_text().splitlines()
    fields = lines[-1].split(",")
    fields[4] = ""
    lines[-1] = ",".join(fields)
    nmos_table(copy).write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match="blank value"):
        at(tables.Tables(copy))


def test_missing_row_fails(copy):
    lines = nmos_table(copy).read_text().splitlines()
    nmos_table(copy).write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(tables.TableError, match="rows"):
        at(tables.Tables(copy))


def test_module_lookup_reads_the_folder_given():
    assert tables.lookup(**BIAS, vgs=0.6, folder=EXCERPT)["gm_id"] == pytest.approx(5.556, rel=1e-3)
