import shutil
import sys
from pathlib import Path

import pytest
from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
LOGIC = Path(__file__).resolve().parent / "logic"
BUILD = ROOT / "build" / "logic"

# the runner hands sys.path to the simulator as its PYTHONPATH
if str(LOGIC) not in sys.path:
    sys.path.insert(0, str(LOGIC))


def sources():
    names = (RTL / "files.f").read_text().split()
    return [RTL / name for name in names]


@pytest.fixture(scope="module")
def icarus():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on the path"
    runner = get_runner("icarus")
    runner.build(
        sources=sources(),
        hdl_toplevel="ostrel_ctrl",
        build_dir=BUILD,
        build_args=["-g2012"],
        timescale=("1ps", "1ps"),
        always=True,
    )
    return runner


# test_search runs in the logic bench on Icarus and Verilator, test_normaliser on Verilator
@pytest.mark.parametrize("module", ["test_latency", "test_reset", "test_closed_loop", "test_acquire",
                                    "test_preset_trace"])
def test_logic(icarus, module):
    results = icarus.test(
        test_module=module,
        hdl_toplevel="ostrel_ctrl",
        build_dir=BUILD,
        test_dir=BUILD / module,
        timescale=("1ps", "1ps"),
    )
    total, failed = get_results(Path(results))
    assert total > 0 and failed == 0
