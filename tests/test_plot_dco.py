from types import SimpleNamespace

import pytest

from loader import load
from ostrel.measure import MeasurementError

FINE_STEP = 3.4e6
MEDIUM_STEP = 49e6
BANDS = 32


def plot_script():
    return load("scripts/plot_dco.py", "plot_dco")


def tuning(folder, temp=0.0, cwire="1.5e-16", fine_step=FINE_STEP):
    """A run folder as the dco bench leaves it: dco_tuning.csv from its own writer, and header.spice."""
    folder.mkdir(parents=True, exist_ok=True)
    tops = [8.0e9 - 0.1e9 * code for code in range(BANDS)]
    bottoms = [4.0e9 - 0.05e9 * code for code in range(BANDS)]
    middle = 5.0e9
    frequencies = {(4, 33 + offset, 16): middle - offset * MEDIUM_STEP for offset in (-8, -4, 0, 4, 8)}
    frequencies.update({(4, 33, fine): middle - (fine - 16) * fine_step for fine in (0, 8, 24, 32)})
    results = {"5g": dict(code=(4, 33, 16), frequencies=frequencies)}
    temperatures = {temp: {"5g": middle}}
    bench = load("benches/dco.py", "dco_bench")
    bench.write_tuning(folder / "dco_tuning.csv", SimpleNamespace(name="typical", temp=temp), tops, bottoms,
                       results, temperatures)
    (folder / "header.spice").write_text(f"* typical\n.temp {temp:g}\n.param vdd=0.7\n.param cwire={cwire}\n")
    return folder / "dco_tuning.csv"


def test_known_steps_and_load(tmp_path):
    run = plot_script().read_run(tuning(tmp_path / "run"))
    line = run["sweeps"]["sweep_5g"]
    assert line["fine_step_mhz"] == pytest.approx(3.4)
    assert line["medium_step_mhz"] == pytest.approx(49.0)
    assert (line["coarse"], line["medium"]) == (4, 33)
    assert [code for code, _ in line["fine_points"]] == [0, 8, 16, 24, 32]
    assert line["fine_points"][0][1] == pytest.approx(5.0544)
    assert run["cwire"] == pytest.approx(1.5e-16)
    assert (run["corner"], run["temp"]) == ("typical", 0.0)
    assert run["bands"][0] == pytest.approx(dict(band_top=8.0, band_bottom=4.0))
    assert run["bands"][31]["band_top"] == pytest.approx(4.9)


def test_rising_fine_line_gives_negative_step(tmp_path):
    run = plot_script().read_run(tuning(tmp_path / "run", fine_step=-1.7e6))
    assert run["sweeps"]["sweep_5g"]["fine_step_mhz"] == pytest.approx(-1.7)


def test_doubled_load_from_header(tmp_path):
    run = plot_script().read_run(tuning(tmp_path / "run", temp=100.0, cwire="3e-16"))
    assert run["cwire"] == pytest.approx(3e-16)
    assert run["temp"] == 100.0


def test_missing_files_fail(tmp_path):
    script = plot_script()
    with pytest.raises(MeasurementError, match="missing"):
        script.read_run(tmp_path / "none" / "dco_tuning.csv")
    path = tuning(tmp_path / "run")
    (path.parent / "header.spice").unlink()
    with pytest.raises(MeasurementError, match="header.spice is missing"):
        script.read_run(path)


@pytest.mark.parametrize("text", [".param cwire=wide\n", ".param vdd=0.7\n", ".param cwire=1e-16\n.param cwire=2e-16\n",
                                  ".param cwire=-1e-16\n"])
def test_garbled_header_fails(tmp_path, text):
    path = tuning(tmp_path / "run")
    (path.parent / "header.spice").write_text(text)
    with pytest.raises(MeasurementError, match="cwire"):
        plot_script().read_run(path)


@pytest.mark.parametrize("old, new", [
    ("band_bottom,0,63,32,0.0,4.000000", "band_bottom,0,63,32,0.0,4.0x0000"),
    ("sweep_5g,4,33,0,0.0,5.054400", "sweep_5g,4,33,0,0.0,0.000000"),
    ("kind,coarse", "kind,band"),
    ("run,typical", "rum,typical"),
    ("band_bottom,0,", "band_middle,0,"),
    ("sweep_5g,4,25,", "sweep_5g,5,25,"),
    ("sweep_5g,4,33,0,", "sweep_5g,4,34,0,"),
])
def test_garbled_tuning_fails(tmp_path, old, new):
    path = tuning(tmp_path / "run")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasurementError):
        plot_script().read_run(path)


def test_truncated_tuning_fails(tmp_path):
    path = tuning(tmp_path / "run")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40]) + "\n")
    with pytest.raises(MeasurementError, match="band end"):
        plot_script().read_run(path)
    path.write_text("\n".join(line for line in lines if not line.startswith("sweep_")) + "\n")
    with pytest.raises(MeasurementError, match="no sweep"):
        plot_script().read_run(path)


def test_run_names():
    script = plot_script()
    names = script.run_names(["1.5e-16=sign-off run on commit 6b564ed", "3e-16=signoff sim on commit 8f9dce0"])
    assert names == {1.5e-16: "sign-off run on commit 6b564ed", 3e-16: "signoff sim on commit 8f9dce0"}
    for entry in ("sign-off run", "wide=run", "3e-16="):
        with pytest.raises(MeasurementError, match="CWIRE=NAME"):
            script.run_names([entry])


def test_plot_names_each_load(tmp_path):
    script = plot_script()
    runs = [script.read_run(tuning(tmp_path / f"run{temp:.0f}_{cwire}", temp=temp, cwire=cwire))
            for temp in (0.0, 100.0) for cwire in ("1.5e-16", "3e-16")]
    out = tmp_path / "tuning.png"
    script.plot(runs, script.run_names(["1.5e-16=first", "3e-16=second"]), out)
    assert out.stat().st_size > 0
    with pytest.raises(MeasurementError, match="not one"):
        script.plot(runs, script.run_names(["1.5e-16=first"]), tmp_path / "other.png")
