import numpy as np
import pytest

from loader import load
from ostrel.model.tdc import TdcError, TdcFit

probe = load("scripts/line_gain_probe.py", "line_gain_probe")


def test_uniform_line_keeps_the_ends_and_spreads_the_rest():
    rise = np.cumsum(np.r_[10.0, np.tile([6.0, 9.0], 15), 6.0]) * 1e-12
    fall = rise[::-1].max() - rise[::-1] + 3e-12
    fall = np.sort(fall)
    line = TdcFit(rise, fall, offset=1e-12)
    even = probe.uniform_line(line)
    for before, after in ((line.rise, even.rise), (line.fall, even.fall)):
        assert after[0] == before[0] and after[-1] == before[-1]
        assert np.allclose(np.diff(after), (before[-1] - before[0]) / (before.size - 1))
    assert np.diff(line.rise).max() > 1.4 * np.diff(line.rise).min()
    assert even.offset == line.offset


def test_uniform_line_needs_one_temperature():
    rows = np.tile(np.arange(1, 33) * 7e-12, (2, 1))
    with pytest.raises(TdcError, match="one temperature"):
        probe.uniform_line(TdcFit(rows, rows, temps=[0.0, 100.0]))
