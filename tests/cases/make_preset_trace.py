"""Write preset_trace.txt from the loop logic of a given commit (default: the one before band search)."""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
LOGIC = ROOT / "tests" / "logic"
BASELINE = "201359a2516fb150811590053cff24e38818aa6c"


def export_rtl(commit, folder):
    names = subprocess.run(["git", "show", f"{commit}:rtl/files.f"], cwd=ROOT, check=True,
                           capture_output=True, text=True).stdout.split()
    sources = []
    for name in names:
        text = subprocess.run(["git", "show", f"{commit}:rtl/{name}"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout
        path = folder / name
        path.write_text(text)
        sources.append(path)
    return sources


def main():
    commit = sys.argv[1] if len(sys.argv) > 1 else BASELINE
    # the runner hands sys.path to the simulator, and the harness imports the package
    sys.path[:0] = [str(LOGIC), str(ROOT)]
    from ostrel.cocotb_results import ResultsError, failed, ran, read_testcases
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        sources = export_rtl(commit, scratch)
        # the loop logic was ostrel_ctrl until the register block took that name
        top = "ostrel_core" if any(path.name == "ostrel_core.sv" for path in sources) else "ostrel_ctrl"
        runner = get_runner("icarus")
        runner.build(sources=sources, hdl_toplevel=top, build_dir=scratch / "build",
                     build_args=["-g2012"], timescale=("1ps", "1ps"), always=True)
        os.environ["OSTREL_TRACE_SOURCE"] = commit
        results = runner.test(test_module="test_preset_trace", hdl_toplevel=top,
                              build_dir=scratch / "build", test_dir=scratch / "run",
                              timescale=("1ps", "1ps"), extra_env={"OSTREL_TRACE_SOURCE": commit})
        try:
            cases = [case for runs in read_testcases(results).values() for case in runs if ran(case)]
        except ResultsError as exc:
            sys.exit(f"make_preset_trace: {exc}")
        if not cases or any(failed(case) for case in cases):
            sys.exit(f"make_preset_trace: the trace case did not pass on {commit}, so preset_trace.txt was left as it was")
    print(LOGIC.parent / "cases" / "preset_trace.txt")


if __name__ == "__main__":
    main()
