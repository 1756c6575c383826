import pytest

from glamix.sizing import reach

WANTED = {"gain_db": 3.0, "ifbw_mhz": 180.0, "lo_load_pf": 2.0, "feedthrough": 0.0253, "dc_error_pct": 4.0}


def row(fingers, untrimmed, trimmed, **changed):
    found = {"quad_fingers": fingers, "load_width": 4.0, "untrimmed_pct": untrimmed, "trimmed_pct": trimmed,
             "feedthrough": 0.016, "gain_db": 3.5, "ifbw_mhz": 200.0, "lo_load_pf": 1.8, "gate_area_um2": 11000.0}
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
