import json
import subprocess
import sys
from pathlib import Path

import pytest

from glamix.checks import matching

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import degenerated_trim  # noqa: E402
import matching_cells  # noqa: E402

SIZING = ROOT / "designs" / "gilbert" / "sizing.json"


def run_check(tmp_path, **changes):
    path = tmp_path / "gilbert.gds"
    matching_cells.write(path, **changes)
    return matching.check(path)


def failed(failures, *words):
    return [text for text in failures if all(word in text for word in words)]


def members(path):
    layout, cell = matching.read(path, "gilbert")
    _, groups = matching.groups(matching.extract(layout, cell))
    return {member.name: member for group in groups for member in group.members}


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "glamix.cli", "check", "matching", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


# MINIATURE CELL
def test_miniature_passes(tmp_path):
    lines, failures = run_check(tmp_path)
    assert failures == []
    assert lines[-1] == "result: PASS"


@pytest.mark.parametrize("group, letter", [("quad", "A"), ("rf_pair", "B"), ("sinks", "A"), ("loads", "B"),
                                           ("trim_dac", "0"), ("ft_trim_dac", "0")])
@pytest.mark.parametrize("offset, fails", [(0.06, True), (0.04, False)])
def test_centroid_offset_against_limit(tmp_path, group, letter, offset, fails):
    _, failures = run_check(tmp_path, shifts={group: {letter: offset}})
    # Every unit of the letter moves, so its centroid moves by the whole offset.
    assert bool(failed(failures, f"{group} separation {offset:.4f} um")) == fails
    assert len(failures) == fails


@pytest.mark.parametrize("offset, fails", [(0.06, True), (0.04, False)])
def test_quad_pairing_against_limit(tmp_path, offset, fails):
    _, failures = run_check(tmp_path, shifts={"quad": {"A": offset, "B": offset}})
    assert bool(failed(failures, f"pairing M1+M2 (SA) against M3+M4 (SB): {offset:.4f} um")) == fails


def test_pairings_move_half_of_one_member(tmp_path):
    lines, _ = run_check(tmp_path, shifts={"quad": {"A": 0.06}})
    # M1 moves 0.06 um, so each pair sum that holds it moves 0.03 um.
    for label in ("M1+M2 (SA) against M3+M4 (SB)", "M1+M3 (IFN) against M2+M4 (IFP)",
                  "M1+M4 (LOP) against M2+M3 (LON)"):
        assert f"  quad pairing {label}: 0.0300 um  pass" in lines


@pytest.mark.parametrize("shifts, worst", [({"A": 0.03, "B": 0.08}, "M2"), ({"A": 0.08, "B": 0.03}, "M1")])
def test_worst_separation_in_both_orders(tmp_path, shifts, worst):
    _, failures = run_check(tmp_path, shifts={"quad": shifts})
    found = failed(failures, "quad separation 0.0800 um")
    assert len(found) == 1 and worst in found[0]


@pytest.mark.parametrize("centres", [{"A": (0, 0), "B": (0.02, 0), "C": (0, 0.07)},
                                     {"C": (0, 0.07), "B": (0.02, 0), "A": (0, 0)}])
def test_greatest_separation_ignores_order(centres):
    distance, first, second = matching.greatest_separation(centres)
    assert distance == pytest.approx((0.02 ** 2 + 0.07 ** 2) ** 0.5)
    assert {first, second} == {"B", "C"}


def test_swapped_finger_pair_fails(tmp_path):
    _, failures = run_check(tmp_path, orders={"quad": "XBACDDCBAX"})
    # M1 now stands at units 2 and 8, M2 at 1 and 7: one pitch apart.
    assert failed(failures, f"quad separation {matching_cells.PITCH:.4f} um (M1 to M2)")


def test_three_finger_centroid_by_hand(tmp_path):
    path = tmp_path / "gilbert.gds"
    origins = matching_cells.write(path, lengths={"tail": {3: 1.0}})
    tail = members(path)["M7"]
    # Units at 3, 6 and 9 um from the row origin, 0.9 um wide, 0.5, 0.5 and 1 um long.
    areas = [0.45, 0.45, 0.9]
    x = origins["tail"] + (3 * areas[0] + 6 * areas[1] + 9 * areas[2]) / sum(areas)
    assert matching.weighted_centre(tail.pieces) == pytest.approx((x, 0.45))
    assert len(tail.pieces) == 3 and sum(piece.area for piece in tail.pieces) == pytest.approx(1.8)


# DUMMIES
@pytest.mark.parametrize("order, ends", [("ABCDDCBAX", "0 left and 1 right"), ("XABCDDCBA", "1 left and 0 right")])
def test_missing_dummy_fails(tmp_path, order, ends):
    _, failures = run_check(tmp_path, orders={"quad": order})
    assert failed(failures, "quad row", f"dummy fingers {ends}")
    assert len(failures) == 1


@pytest.mark.parametrize("offset, fails", [(-0.06, True), (0.06, False)])
def test_dummy_off_the_row_pitch(tmp_path, offset, fails):
    # Only the left dummy moves: outward it leaves the row's pitch, inward it stays a dummy.
    _, failures = run_check(tmp_path, shifts={"sinks": {0: offset}})
    assert bool(failed(failures, "sinks row", "dummy fingers 0 left and 1 right")) == fails
    assert len(failures) == fails


@pytest.mark.parametrize("order, ends", [("XD3210123D", "1 left and 0 right"), ("D3210123DX", "0 left and 1 right")])
def test_missing_feedthrough_dummy_fails(tmp_path, order, ends):
    _, failures = run_check(tmp_path, orders={"ft_trim_dac": order})
    assert failed(failures, "ft_trim_dac row", f"dummy fingers {ends}")
    assert len(failures) == 1


def test_dummy_of_another_length_does_not_count(tmp_path):
    _, failures = run_check(tmp_path, lengths={"quad": {9: 0.6}})
    assert failed(failures, "quad row", "dummy fingers 1 left and 0 right")


def test_missing_load_dummy_fails(tmp_path):
    _, failures = run_check(tmp_path, orders={"loads": "XABBA"})
    assert failed(failures, "loads row", "dummy segments 1 left and 0 right")


# LOAD ORDER
def test_loads_aabb_fail(tmp_path):
    _, failures = run_check(tmp_path, orders={"loads": "XAABBX"})
    assert failed(failures, "loads row", "interdigitated (XAABBX)")


def test_loads_abab_interleave_but_miss_the_centroid(tmp_path):
    _, failures = run_check(tmp_path, orders={"loads": "XABABX"})
    assert not failed(failures, "interdigitated")
    assert failed(failures, f"loads separation {matching_cells.PITCH:.4f} um")


@pytest.mark.parametrize("order, interleaved", [("XABBAX", True), ("ABAB", True), ("XAABBX", False),
                                                ("BBAA", False), ("AB", False)])
def test_interleaved(order, interleaved):
    assert matching.interleaved(order) == interleaved


# GUARD RINGS
@pytest.mark.parametrize("tap", ["ptap", "ntap"])
@pytest.mark.parametrize("gap", [0.001, 0.005])
def test_ring_with_a_gap_fails(tmp_path, tap, gap):
    _, failures = run_check(tmp_path, gaps={tap: gap})
    assert failed(failures, f"{tap}1 ring", "no closed")
    assert len(failures) == 1


def test_ring_box_by_hand(tmp_path):
    path = tmp_path / "gilbert.gds"
    origins = matching_cells.write(path)
    lines, _ = matching.check(path)
    # The ptap1 ring runs from (-3, -3) um to 2 um beyond the last tail pitch and 1 um above the top track.
    right = origins["tail"] + len(matching_cells.ROWS["tail"][3]) * matching_cells.PITCH + 2.0
    tracks = len(matching_cells.PORTS) + len(matching_cells.INTERNAL)
    top = matching_cells.TRACK_BOTTOM + tracks * matching_cells.TRACK_PITCH + 1.0
    assert f"  ptap1 ring of the cell: one closed shape, box {right + 3:.3f} x {top + 3:.3f} um, encloses all 46 " \
           "NMOS gates  pass" in lines


# MISSING AND GARBLED INPUT
def test_missing_gds_fails(tmp_path):
    done = command(tmp_path / "none.gds", "--report", tmp_path / "report.txt")
    assert done.returncode != 0
    assert done.stderr.strip() == f"glamix check matching: no GDS at {tmp_path / 'none.gds'}"
    assert "result: FAIL" in (tmp_path / "report.txt").read_text()


@pytest.mark.parametrize("content", [b"not a stream", b""])
def test_unreadable_gds_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    done = command(path, "--report", tmp_path / "report.txt")
    assert done.returncode != 0
    assert done.stderr.startswith(f"glamix check matching: cannot read {path}")


def test_truncated_gds_fails(tmp_path):
    whole = tmp_path / "whole.gds"
    matching_cells.write(whole)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:3000])
    with pytest.raises(matching.MatchingError, match="cannot read"):
        matching.check(cut)


def test_port_without_label_fails(tmp_path):
    path = tmp_path / "gilbert.gds"
    matching_cells.write(path, drop_label="RFP")
    done = command(path, "--report", tmp_path / "report.txt")
    assert done.returncode != 0
    assert done.stderr.strip() == "glamix check matching: cell gilbert has no label for port RFP"


@pytest.mark.parametrize("port", ["TSIGN", "FSIGN", "FTRIM0"])
def test_trim_port_without_label_fails(tmp_path, port):
    with pytest.raises(matching.MatchingError, match=f"^cell gilbert has no label for port {port}$"):
        run_check(tmp_path, drop_label=port)


@pytest.mark.parametrize("sign, bit", [("TSIGN", "TRIM3"), ("FSIGN", "FTRIM3")])
def test_sign_port_shorted_to_bit3_fails(tmp_path, sign, bit):
    path = tmp_path / "gilbert.gds"
    matching_cells.write(path, shorts=[(sign, bit)])
    done = command(path, "--report", tmp_path / "report.txt")
    assert done.returncode != 0
    first, second = sorted((sign, bit))
    assert done.stderr.strip() == f"glamix check matching: labels {first} and {second} name one net in cell gilbert"


def test_report_lists_both_dacs_and_their_ports(tmp_path):
    lines, _ = run_check(tmp_path)
    assert "Ports: " + " ".join(matching_cells.PORTS) in lines
    internal = next(line for line in lines if line.startswith("Internal nets: "))
    assert all(f" {net} = " in internal for net in ("ND", "U0", "FND", "FU3", "FU0"))
    assert "ft_trim_dac (rows read A = MFD, B = MFU3, C = MFU2, D = MFU1, E = MFU0, X = dummy)" in lines


@pytest.mark.parametrize("offset, fails", [(0.06, True), (0.0, False)])
def test_degenerated_diode_units_keep_their_centroid(tmp_path, offset, fails):
    lines, failures = run_check(tmp_path, degenerated=True, shifts={"trim_dac": {"D": offset}})
    assert any(line.startswith("Internal nets: ") and " NS = " in line for line in lines)
    assert any(line.startswith("  MTD   g ND d ND s NS ") for line in lines)
    assert bool(failed(failures, f"trim_dac separation {offset:.4f} um (MTD to")) == fails
    assert len(failures) == fails


def test_diode_sources_off_vss_without_a_resistor_stop_the_check(tmp_path):
    path = tmp_path / "gilbert.gds"
    matching_cells.write(path, degenerated=True, orders={"degeneration": ""})
    # NS reaches no rppd, so no unit on ND counts as a diode.
    with pytest.raises(matching.MatchingError, match="diode net of the units switched by TRIM3 to TRIM0: expected one "
                                                      "net, found none"):
        matching.check(path)


def test_feedthrough_units_without_switches_stop_the_check(tmp_path):
    path = tmp_path / "gilbert.gds"
    matching_cells.write(path, orders={"ft_switches": ""})
    with pytest.raises(matching.MatchingError, match="switched by FTRIM3 to FTRIM0: expected one net, found none"):
        matching.check(path)


def test_feedthrough_bit_without_a_unit_stops_the_check(tmp_path):
    path = tmp_path / "gilbert.gds"
    matching_cells.write(path, orders={"ft_trim_dac": "XD321123DX"})
    # FU0 has no unit left, so FTRIM0 switches a net that no feedthrough unit drives.
    with pytest.raises(matching.MatchingError, match="trim units switched by FTRIM0: expected one net, found none"):
        matching.check(path)


def test_wrong_cell_fails(tmp_path):
    path = tmp_path / "gilbert.gds"
    matching_cells.write(path, cell="other")
    with pytest.raises(matching.MatchingError, match="has no cell gilbert"):
        matching.check(path)


def test_quad_without_a_member_stops_the_check(tmp_path):
    path = tmp_path / "gilbert.gds"
    matching_cells.write(path, orders={"quad": "XABDDBAX"})
    with pytest.raises(matching.MatchingError, match="gate LON and drain IFN: expected one net, found none"):
        matching.check(path)


def test_command_passes_and_writes_report(tmp_path):
    path = tmp_path / "gilbert.gds"
    matching_cells.write(path)
    done = command(path, "--report", tmp_path / "checks" / "matching.txt")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "checks" / "matching.txt").read_text().endswith("result: PASS\n")


# DRAWN LAYOUT
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / "gilbert.gds"
    done = subprocess.run([sys.executable, "-m", "glamix.cli", "layout", str(SIZING), "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    return matching.check(out)


@pytest.mark.parametrize("group", ["quad", "rf_pair", "tail", "sinks", "loads", "trim_dac", "ft_trim_dac"])
def test_drawn_groups_pass(drawn, group):
    lines, failures = drawn
    assert not [text for text in failures if text.startswith(group)]
    assert any(line.startswith(f"  {group} row") for line in lines)


def test_drawn_rings_pass(drawn):
    lines, failures = drawn
    assert not failed(failures, "ring")
    assert sum(1 for line in lines if "ring of the" in line and line.endswith("pass")) == 2


def test_drawn_trim_centroids_pass(drawn):
    _, failures = drawn
    assert not failed(failures, "trim_dac separation")


def test_drawn_trim_row_has_end_dummies(drawn):
    _, failures = drawn
    assert not failed(failures, "trim_dac row")


def test_drawn_feedthrough_units_in_three_rows_with_end_dummies(drawn):
    lines, _ = drawn
    rows = [line for line in lines if line.startswith("  ft_trim_dac row")]
    assert len(rows) == 3
    assert all("dummy fingers 1 left and 1 right" in line and line.endswith("pass") for line in rows)
    assert "  ft_trim_dac separation 0.0000 um  pass" in lines


@pytest.fixture(scope="module")
def degenerated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("degenerated")
    sizing = folder / "sizing.json"
    sizing.write_text(json.dumps(degenerated_trim.sizing()))
    out = folder / "gilbert.gds"
    done = subprocess.run([sys.executable, "-m", "glamix.cli", "layout", str(sizing), "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    return matching.check(out)


def test_drawn_degenerated_trim_keeps_its_centroid_and_dummies(degenerated):
    lines, failures = degenerated
    assert failures == []
    assert any(line.startswith("  MTD   g ND d ND s NS ") for line in lines)
    assert "  trim_dac separation 0.0000 um  pass" in lines
    rows = [line for line in lines if line.startswith("  trim_dac row")]
    assert len(rows) == 1 and rows[0].endswith("pass")
    # The diode units stand at both ends of the row, next to the dummies.
    assert "dummy fingers 1 left and 1 right, order XAAAB" in rows[0] and "BAAAX" in rows[0]


def test_drawn_ports_include_the_feedthrough_trim(drawn):
    lines, _ = drawn
    assert "Ports: " + " ".join(matching.PORTS) in lines
    assert {"FSIGN", "FTRIM3", "FTRIM2", "FTRIM1", "FTRIM0"} < set(matching.PORTS)

