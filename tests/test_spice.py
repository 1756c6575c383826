import os

import pytest

from glamix import kit, spice

DECK = """one nmos and one rppd
{models}
XM1 d g 0 0 {model} w=10u l=0.5u ng=1
XR1 d x 0 rppd w=2u l=9.7u
vx x 0 1.2
vd d 0 0.6
vg g 0 0.6
.save all @n.xm1.nsg13_lv_nmos[gm]
.op
.end
"""


def deck(model="sg13_lv_nmos"):
    return DECK.format(models=kit.model_lines("tt"), model=model)


def test_run_reads_back_the_raw_file(tmp_path):
    result = spice.run(deck(), tmp_path / "run")
    assert (tmp_path / "run" / ".spiceinit").is_file()
    assert result.trace("@n.xm1.nsg13_lv_nmos[gm]")[0] == pytest.approx(2.18e-3, rel=0.05)
    # 0.6 V across about 1.29 kOhm of rppd
    assert -result.trace("i(vx)")[0] == pytest.approx(0.6 / 1290, rel=0.03)


def test_run_environment_has_the_kit(tmp_path):
    spice.run(deck(), tmp_path / "run")
    assert os.environ["PDK"] == "ihp-sg13g2"


def test_unknown_model_names_folder_and_error(tmp_path):
    with pytest.raises(spice.SpiceError) as failure:
        spice.run(deck("nokit_nmos"), tmp_path / "bad")
    assert str(tmp_path / "bad") in str(failure.value)
    assert "unknown subckt" in str(failure.value)


def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        spice.run(deck(), tmp_path / "run", kit_name="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")


def test_unknown_corner_is_refused():
    with pytest.raises(kit.KitError, match="xx"):
        kit.model_lines("xx")
    with pytest.raises(kit.KitError, match="res"):
        kit.model_lines("tt", res="high")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="run folder is missing"):
        spice.read(tmp_path / "never")


def test_missing_raw_file_fails(tmp_path):
    text = deck().replace(".op\n", "")
    with pytest.raises(spice.SpiceError, match="raw file"):
        spice.run(text, tmp_path / "noraw")


def test_missing_log_fails(tmp_path):
    spice.run(deck(), tmp_path / "run")
    (tmp_path / "run" / "deck.log").unlink()
    with pytest.raises(spice.SpiceError, match="log file"):
        spice.read(tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run(deck(), tmp_path / "run")


def test_printed_values_are_parsed():
    log = "idd_ma = 1.1406e+00\nerror_pct = 2.6\nNote: done\n"
    assert spice.printed_values(log) == {"idd_ma": 1.1406, "error_pct": 2.6}


def test_every_run_folder_holds_ngspice_to_one_thread(tmp_path):
    text = deck().replace(".op\n", ".control\nop\necho threads=$num_threads\n.endc\n")
    result = spice.run(text, tmp_path / "run", raw=False)
    assert "threads=1" in result.log
