import json
import math

import pytest

from glamix import characterise, kit, spice
from glamix.characterise import CharacteriseError


# DECKS
def test_deck_loads_the_corner_once_and_sweeps_three_temperatures():
    text = characterise.deck("sg13_lv_nmos", "ss", 0.5)
    assert text.count(".lib cornerMOSlv.lib mos_ss") == 1
    assert [line for line in text.splitlines() if line.startswith("option temp")] == \
        ["option temp=-40", "option temp=27", "option temp=125"]
    assert text.count("\ndc vg 0 1.2 0.025 vd 0 1.2 0.1\n") == 27
    assert "XM1 d g 0 b sg13_lv_nmos w=10u l=0.5u ng=1" in text
    assert "alter vb dc=-0.8" in text


def test_pmos_deck_drives_gate_and_drain_below_the_source():
    text = characterise.deck("sg13_lv_pmos", "ff", 1.0)
    assert "\ndc vg 0 -1.2 -0.025 vd 0 -1.2 -0.1\n" in text
    assert "alter vb dc=0.6" in text
    assert "set temp" not in text


def test_unknown_device_is_refused():
    with pytest.raises(CharacteriseError, match="nokit_nmos"):
        characterise.deck("nokit_nmos", "tt", 0.5)


# TEMPERATURE CHECK
def test_vth_falling_just_enough_passes():
    characterise.check_temperature({-40: 0.3000, 27: 0.2899, 125: 0.2798}, "deck")


def test_vth_falling_just_too_little_fails():
    with pytest.raises(CharacteriseError, match="27 C to 125 C"):
        characterise.check_temperature({-40: 0.3000, 27: 0.2899, 125: 0.2800}, "deck")


def test_unchanged_temperature_fails_in_either_order():
    with pytest.raises(CharacteriseError, match="-40 C to 27 C"):
        characterise.check_temperature({125: 0.25, 27: 0.29, -40: 0.29}, "deck")
    with pytest.raises(CharacteriseError, match="-40 C to 27 C"):
        characterise.check_temperature({-40: 0.29, 27: 0.29, 125: 0.25}, "deck")


def test_vth_rising_with_temperature_fails():
    with pytest.raises(CharacteriseError, match=r"\+40.0 mV"):
        characterise.check_temperature({-40: 0.25, 27: 0.29, 125: 0.27}, "deck")


# FT
def test_ft_matches_the_hand_calculation_of_the_probe():
    # NMOS W = 10 um, L = 0.5 um, VGS = VDS = 0.6 V, tt, 27 C (operating point of the kit's PSP)
    gm, cgg, cgsol, cgdol, cdg = 2.17847e-3, 34.6478e-15, 6.31456e-15, 6.0478e-15, 13.1096e-15
    gate = cgg + cgsol + cgdol
    hand = gm / (2 * math.pi * math.sqrt(gate ** 2 - (cdg + cgdol) ** 2))
    assert hand == pytest.approx(8.076e9, rel=1e-3)
    assert float(characterise.ft(gm, gate, cdg + cgdol)) == pytest.approx(hand, rel=1e-9)
    assert gm / (2 * math.pi * cgg) == pytest.approx(10.0e9, rel=0.01)


# SWEEP FILES
def sweep_text(rows=None, drop=None, bad=None):
    names = [characterise.probe("sg13_lv_nmos", name) for name in characterise.SAVED if name != drop]
    count = len(characterise.vgs_grid()) * len(characterise.vds_grid()) if rows is None else rows
    lines = [" v-sweep " + " ".join(names)]
    for index in range(count):
        fields = ["0"] * (len(names) + 1)
        if bad is not None and index == bad:
            fields[3] = "nan-ish"
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def test_sweep_file_missing_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="missing"):
        characterise.read_sweep(tmp_path / "none.txt", "sg13_lv_nmos")


def test_sweep_file_without_a_column_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(drop="cdg"))
    with pytest.raises(CharacteriseError, match=r"no column @n.xm1.nsg13_lv_nmos\[cdg\]"):
        characterise.read_sweep(path, "sg13_lv_nmos")


def test_sweep_file_with_text_in_a_number_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(bad=5))
    with pytest.raises(CharacteriseError, match="not numbers"):
        characterise.read_sweep(path, "sg13_lv_nmos")


def test_short_sweep_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(rows=636))
    with pytest.raises(CharacteriseError, match="636 rows"):
        characterise.read_sweep(path, "sg13_lv_nmos")


def test_sweep_off_the_grid_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text())
    sweep = characterise.read_sweep(path, "sg13_lv_nmos")
    with pytest.raises(CharacteriseError, match="vgs of the device is off the grid"):
        characterise.check_grid(sweep, 0.0, path)


# BUILDS
def test_small_build_writes_tables_and_one_thread_spiceinit(tmp_path):
    out = characterise.build(out=tmp_path / "tables", work=tmp_path / "work", devices=["sg13_lv_pmos"],
                             processes=["tt"], lengths=[1.0], jobs=1, log=lambda line: None)
    manifest = json.loads((out / "manifest.json").read_text())
    assert manifest["lengths"] == [1.0] and manifest["temps"] == [-40, 27, 125]
    for temp in (-40, 27, 125):
        assert characterise.table_path(out, "sg13_lv_pmos", "tt", temp, 1.0).is_file()
    spiceinit = (tmp_path / "work" / "sg13_lv_pmos_tt_l1" / ".spiceinit").read_text()
    assert spiceinit.rstrip().endswith(kit.ONE_THREAD)


def test_one_failed_deck_fails_the_build_and_leaves_no_tables(tmp_path, monkeypatch):
    good = characterise.deck

    def deck(device, process, length, temps=characterise.TEMPS):
        text = good(device, process, length, temps)
        return text.replace("sg13_lv_nmos w=", "nokit_nmos w=") if length == 2.0 else text

    stale = tmp_path / "tables"
    (stale / "sg13_lv_nmos").mkdir(parents=True)
    monkeypatch.setattr(characterise, "deck", deck)
    with pytest.raises(CharacteriseError) as failure:
        characterise.build(out=stale, work=tmp_path / "work", devices=["sg13_lv_nmos"], processes=["tt"],
                           lengths=[1.0, 2.0], jobs=2, log=lambda line: None)
    assert "sg13_lv_nmos_tt_l2" in str(failure.value)
    assert not stale.exists()
    assert not (tmp_path / "tables.partial").exists()


def test_missing_ngspice_fails_the_build(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacteriseError, match="ngspice is not on PATH"):
        characterise.build(out=tmp_path / "tables", work=tmp_path / "work", lengths=[1.0], log=lambda line: None)


def test_unknown_process_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="'xx'"):
        characterise.build(out=tmp_path / "tables", processes=["xx"], log=lambda line: None)


def test_spice_error_names_the_run_folder(tmp_path):
    with pytest.raises(spice.SpiceError, match=str(tmp_path / "bad")):
        spice.run(characterise.deck("sg13_lv_nmos", "tt", 1.0).replace("sg13_lv_nmos w=", "nokit_nmos w="),
                  tmp_path / "bad", name="sweep", raw=False)
