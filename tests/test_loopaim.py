import math

import pytest

from coquill.design_spice import DesignError
from coquill.loopaim import AIM, loop_deck, shortfalls


def clean(**changes):
    figures = {name: bound + 5.0 for name, bound in AIM.items()}
    figures.update(changes)
    return figures


def test_all_above_aim():
    assert shortfalls({"tt": clean(), "ff": clean()}) == []


@pytest.mark.parametrize("order", [("tt", "ff"), ("ff", "tt")])
def test_miss_found_at_its_corner_in_either_order(order):
    results = {name: clean() for name in order}
    results["ff"] = clean(pmf2_deg=56.85)
    assert shortfalls(results) == [("ff", "pmf2_deg", 56.85, 60.0)]


def test_bound_is_inclusive_and_gain_margin_judged():
    assert shortfalls({"tt": clean(pm1_deg=60.0)}) == []
    assert shortfalls({"tt": clean(gm2_db=9.9)}) == [("tt", "gm2_db", 9.9, 10.0)]


def test_sign_matters():
    assert shortfalls({"tt": clean(pm2_deg=-75.0)}) == [("tt", "pm2_deg", -75.0, 60.0)]


def test_not_a_number_is_a_miss():
    misses = shortfalls({"tt": clean(gm1_db=math.nan)})
    assert [(corner, name) for corner, name, _, _ in misses] == [("tt", "gm1_db")]


def test_missing_figure_fails():
    figures = clean()
    del figures["gmf1_db"]
    with pytest.raises(DesignError, match="no figure gmf1_db"):
        shortfalls({"ss": figures})


def test_deck_has_models_and_cells(tmp_path):
    for cell in ("ota", "bias", "tgate", "nswitch", "caparray"):
        (tmp_path / f"{cell}.spice").write_text(f"**.subckt {cell} a b\n**.ends\n.end\n")
    deck = loop_deck("ss_n40C_1v62", netlists=tmp_path)
    assert deck.splitlines()[0].startswith("Coquill loop bench")
    assert "corners/ss.spice" in deck and ".temp -40" in deck
    assert deck.count(".subckt ") == 5
    assert "../spice/" not in deck


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        loop_deck("tt_027C_1v80", netlists=tmp_path)
