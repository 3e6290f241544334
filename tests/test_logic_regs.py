import shutil
import sys
from pathlib import Path

import pytest
from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

from ostrel.cocotb_results import read_testcases

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
LOGIC = Path(__file__).resolve().parent / "logic"
BUILD = ROOT / "build" / "logic_regs"

# the runner hands sys.path to the simulator as its PYTHONPATH
if str(LOGIC) not in sys.path:
    sys.path.insert(0, str(LOGIC))


@pytest.fixture(scope="module")
def results():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on the path"
    runner = get_runner("icarus")
    runner.build(sources=[RTL / name for name in (RTL / "files.f").read_text().split()],
                 hdl_toplevel="ostrel_ctrl", build_dir=BUILD, build_args=["-g2012"], timescale=("1ps", "1ps"),
                 always=True)
    path = BUILD / "test_regs" / "results.xml"
    path.unlink(missing_ok=True)
    try:
        runner.test(test_module="test_regs", hdl_toplevel="ostrel_ctrl", hdl_toplevel_lang="verilog",
                    build_dir=BUILD, test_dir=BUILD / "test_regs", timescale=("1ps", "1ps"),
                    results_xml=str(path))
    except SystemExit:
        pass
    return path


def test_regs(results):
    assert results.is_file(), "test_regs wrote no results"
    total, _ = get_results(results)
    assert total > 0
    cases = read_testcases(results)
    failed = sorted(name for name, runs in cases.items()
                    if any(case.find("failure") is not None or case.find("error") is not None for case in runs))
    assert not failed, f"failed cases {failed}"
