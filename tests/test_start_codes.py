from types import SimpleNamespace

import pytest

from ostrel import blocks
from ostrel.measure import MeasurementError

TARGET = 5e9


class LinearDco:
    """Period linear in the connected units: coarse 15 ps, medium 1.2 ps, fine 0.09 ps a unit."""

    def __init__(self, corner, folder, base=150e-12, coarse=15e-12, medium=1.2e-12, fine=0.09e-12):
        self.base, self.unit = base, (coarse, medium, fine)
        self.runs = 0
        self.measured = {}

    def frequency(self, code, estimate):
        period = self.base + sum(c * u for c, u in zip(code, self.unit))
        if period > estimate * 4.7 / 4.4:
            raise MeasurementError("the run window is too short for this period")
        self.runs += 1
        return 1 / period


def search(monkeypatch, **dco):
    monkeypatch.setattr(blocks, "CodeSearch", lambda corner, folder: LinearDco(corner, folder, **dco))
    return blocks.start_codes(SimpleNamespace(name="typical"), TARGET, "unused")


def test_brackets_the_target_and_places_the_fraction(monkeypatch):
    found = search(monkeypatch)
    period = lambda c, m, f: 150e-12 + 15e-12 * c + 1.2e-12 * m + 0.09e-12 * f  # noqa: E731
    assert 1 / period(found["coarse"], found["medium"], found["fine"]) >= TARGET
    assert 1 / period(found["coarse"], found["medium"], found["fine"] + 1) <= TARGET
    assert 0 <= found["fraction"] < 1
    exact = found["fine"] + found["fraction"]
    assert 1 / period(found["coarse"], found["medium"], exact) == pytest.approx(TARGET, rel=2e-4)
    assert found["fine_hz"] == pytest.approx(TARGET**2 * 0.09e-12, rel=0.05)
    assert found["medium_hz"] == pytest.approx(TARGET**2 * 1.2e-12, rel=0.05)
    assert found["runs"] <= 16


def test_target_near_the_top_of_the_fastest_band(monkeypatch):
    # mid-scale of every band is slower than the target, as at the slow corner
    found = search(monkeypatch, base=175e-12)
    assert found["coarse"] == 0
    assert found["medium"] < 32


def test_unreachable_target_fails(monkeypatch):
    with pytest.raises(MeasurementError):
        search(monkeypatch, base=230e-12)
