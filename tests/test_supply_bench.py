import pytest

from glamix import spice
from benches import ROOT, bench_deck

STUB = (ROOT / "tests" / "cases" / "supply_stub.spice").read_text()


def supply_current(tmp_path, rload):
    stub = STUB.replace(".param rload=1k", f".param rload={rload}")
    return spice.run(bench_deck("supply", stub, models=False), tmp_path / f"r{rload}", raw=False).printed["idd_ma"]


@pytest.mark.parametrize("total_ma", [1.49, 1.51])
def test_supply_current_counts_load_and_reference(tmp_path, total_ma):
    """1.2 V over the load plus the 20 uA reference, which the bench draws from VDD too."""
    rload = 1.2 / ((total_ma - 0.020) * 1e-3)
    assert supply_current(tmp_path, f"{rload:.6f}") == pytest.approx(total_ma, abs=1e-4)


def test_supply_current_is_positive(tmp_path):
    assert supply_current(tmp_path, "1k") == pytest.approx(1.22, abs=1e-4)
