import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

from ostrel.cocotb_results import read_testcases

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
        hdl_toplevel="ostrel_core",
        build_dir=BUILD,
        build_args=["-g2012"],
        timescale=("1ps", "1ps"),
        always=True,
    )
    return runner


# Listed misses: cases that fail on the present RTL and stay in until it is fixed. A listed case
# that passes fails here, so that the list is kept true.
MISSES = {}


def failed_cases(path):
    cases = read_testcases(path)
    return {name for name, runs in cases.items()
            if any(case.find("failure") is not None or case.find("error") is not None for case in runs)}


# test_search runs in the logic bench on Icarus and Verilator, test_normaliser on Verilator
MODULES = ["test_latency", "test_reset", "test_closed_loop", "test_acquire", "test_preset_trace", "test_twin",
           "test_lockstep", "test_lockstep_front", "test_lockstep_normaliser", "test_lockstep_filter",
           "test_lockstep_search"]


def run_module(module):
    """One cocotb module on the built simulation, with a runner of its own. The runner exits on
    any failed case, and the results file says which."""
    results = BUILD / module / "results.xml"
    results.unlink(missing_ok=True)
    try:
        get_runner("icarus").test(
            test_module=module,
            hdl_toplevel="ostrel_core",
            hdl_toplevel_lang="verilog",
            build_dir=BUILD,
            test_dir=BUILD / module,
            timescale=("1ps", "1ps"),
            results_xml=str(results),
        )
    except SystemExit:
        pass
    return results


@pytest.fixture(scope="module")
def ran(icarus):
    # one simulator a core, side by side
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        return dict(zip(MODULES, pool.map(run_module, MODULES)))


@pytest.mark.parametrize("module", MODULES)
def test_logic(ran, module):
    results = ran[module]
    assert results.is_file(), f"{module} wrote no results"
    total, _ = get_results(results)
    assert total > 0
    failed = failed_cases(results)
    misses = MISSES.get(module, set())
    assert failed == misses, f"failed cases {sorted(failed)}, listed misses {sorted(misses)}"
