import importlib.util
import math
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def generator(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


NOISE = generator("make_model_noise")
DECISIONS = generator("make_retimer_decisions")


def noise_log(path, total=None, extra=""):
    # two thermal sources of -90 and -93 dBc/Hz and one flicker source of -95 at 1 MHz
    levels = 10**-9 + 10**-9.3 + 10**-9.5
    total = 10 * math.log10(levels) if total is None else total
    path.write_text("model bench: a log line\n"
                    "ring_ring_a_thermal_1mhz_dbc = -90\nring_banks_thermal_1mhz_dbc = -93\n"
                    "ring_ring_a_flicker_1mhz_dbc = -95\nring_split_flicker_1mhz_dbc = -3180\n"
                    f"ring_l_1mhz_dbc = {total}\ntdc_input_noise_ps = 0.34\n{extra}")
    return path


def test_noise_sums_the_sources_at_1_mhz(tmp_path):
    record = NOISE.read_log(noise_log(tmp_path / "command.log"))
    assert record["thermal_hz"] == pytest.approx((10**-9 + 10**-9.3) * 1e12, rel=1e-9)
    assert record["flicker_hz2"] == pytest.approx(10**-9.5 * 1e18, rel=1e-9)
    assert record["tdc_rms_s"] == pytest.approx(0.34e-12)


def test_noise_that_disagrees_with_its_total_or_lacks_a_figure_fails(tmp_path):
    with pytest.raises(SystemExit, match="sum to"):
        NOISE.read_log(noise_log(tmp_path / "command.log", total=-85.0))
    path = tmp_path / "short.log"
    path.write_text("ring_ring_a_thermal_1mhz_dbc = -90\nring_l_1mhz_dbc = -90\n")
    with pytest.raises(SystemExit, match="no tdc_input_noise_ps"):
        NOISE.read_log(path)


def tdc_run(root, name, decision):
    folder = root / "spec" / "tdc" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"step_ps = 7.4\nretimer_decision_16_ps = -1.0\n"
                                        f"retimer_decision_20_ps = {decision}\n")


def test_decisions_of_each_corner_and_temperature(tmp_path):
    for corner, cold, hot in (("typical", -12.0, -11.2), ("slow", -16.3, -16.4), ("fast", -7.6, -6.6)):
        tdc_run(tmp_path, f"{corner}_temp_100", hot)
        tdc_run(tmp_path, f"{corner}_temp_0", cold)
    tdc_run(tmp_path, "slow_cwire_3e-16_temp_0", -99.0)
    runs = DECISIONS.read_runs(tmp_path)
    assert runs["slow"] == {0.0: -16.3, 100.0: -16.4}
    assert runs["fast"] == {0.0: -7.6, 100.0: -6.6}


def test_decisions_missing_a_temperature_or_a_figure_fail(tmp_path):
    for corner in ("typical", "slow", "fast"):
        tdc_run(tmp_path, f"{corner}_temp_0", -10.0)
    for corner in ("typical", "slow"):
        tdc_run(tmp_path, f"{corner}_temp_100", -10.0)
    with pytest.raises(SystemExit, match="two temperatures of the fast corner"):
        DECISIONS.read_runs(tmp_path)
    (tmp_path / "spec" / "tdc" / "fast_temp_100").mkdir()
    (tmp_path / "spec" / "tdc" / "fast_temp_100" / "command.log").write_text("step_ps = 7.4\n")
    with pytest.raises(SystemExit, match="no retimer_decision_20_ps"):
        DECISIONS.read_runs(tmp_path)
