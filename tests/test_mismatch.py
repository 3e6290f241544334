import re
from pathlib import Path

import numpy as np
import pytest

from ostrel import spice
from ostrel.measure import MeasurementError
from ostrel.mismatch import SAFFS, crossing_slopes, offset_delays, pair_offsets, read_shown, seeded

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
SHOWN = """ bsimcmg_va: A simulator independent device loaded with OSDI
     device               n.x2.n1               n.x1.n2               n.x1.n1
      model              nmos_lvt              nmos_lvt              nmos_lvt
  delvtrand           -0.00499924            0.00405817            -0.0097279
"""


def test_every_device_carries_its_threshold_shift():
    devices = 0
    for path in CIRCUITS.glob("*.sp"):
        for line in path.read_text().splitlines():
            if not re.match(r"^N\S+\s", line):
                continue
            devices += 1
            fins = re.search(r"nfin=\{?(\w+)\}?", line).group(1)
            assert f"delvtrand={{mismatch_vt*agauss(0,1,1)/sqrt({fins})}}" in line, line
    assert devices > 300


def test_header_sets_no_mismatch_unless_seeded(tmp_path):
    typical = spice.Corner(**spice.CORNERS["typical"], header=tmp_path / "header.spice")
    lines = typical.header_lines()
    assert lines[0] == f".include {tmp_path / 'header.spice'}" and ".param mismatch_vt=0.0" in lines
    drawn = seeded(typical, 7)
    lines = drawn.header_lines()
    # ngspice keeps the first seed option, so a seeded corner writes its own header
    assert not any("header.spice" in line for line in lines)
    assert lines[1] == ".option seed=7" and ".param mismatch_vt=0.02" in lines
    assert spice.with_temperature(drawn, 100.0).seed == 7


def test_shown_values_by_device():
    shown = read_shown(SHOWN, "delvtrand")
    assert shown == {"n.x2.n1": -0.00499924, "n.x1.n2": 0.00405817, "n.x1.n1": -0.0097279}
    with pytest.raises(MeasurementError, match="2 values for 3 devices"):
        read_shown(SHOWN.replace("-0.0097279", ""), "delvtrand")


def test_pair_offset_is_db_less_d():
    shown = {}
    for k in range(SAFFS):
        shown[f"n.xtdc.xsaff{k}.nind"] = 0.001 * k
        shown[f"n.xtdc.xsaff{k}.nindb"] = 0.004
    offsets = pair_offsets(shown)
    assert offsets[0] == pytest.approx(0.004) and offsets[10] == pytest.approx(-0.006)
    del shown["n.xtdc.xsaff5.nindb"]
    with pytest.raises(MeasurementError, match="xsaff5.nindb"):
        pair_offsets(shown)


def test_slope_of_a_ramp():
    time = np.linspace(0, 100e-12, 1001)
    rising, falling = 0.7 * time / 50e-12, 0.7 - 0.7 * time / 25e-12
    slopes = crossing_slopes(time, [rising, falling], [50e-12, 12.5e-12], 0.35)
    assert slopes == pytest.approx([0.7 / 50e-12, -0.7 / 25e-12])
    with pytest.raises(MeasurementError, match="outside the run"):
        crossing_slopes(time, [rising], [200e-12], 0.35)


def test_offset_moves_the_decision_by_its_sense():
    # 10 mV against taps moving apart at 0.07 V/ps in all: 0.143 ps, later when tap k rises
    shift = offset_delays([0.01, 0.01], [0.035e12, -0.035e12], [-0.035e12, 0.035e12])
    assert shift == pytest.approx([0.01 / 0.07e12, -0.01 / 0.07e12])
    with pytest.raises(MeasurementError, match="opposite senses"):
        offset_delays([0.01], [0.035e12], [0.02e12])
    with pytest.raises(MeasurementError, match="one offset and two slopes"):
        offset_delays([0.01, 0.0], [0.035e12], [-0.02e12])
