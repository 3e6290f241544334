import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "tests" / "logic"

# the runner hands sys.path to the simulator as its PYTHONPATH
for folder in (ROOT, LOGIC):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from cocotb_tools.runner import get_runner  # noqa: E402

from ostrel.cocotb_results import ResultsError, case_results, unknown_outputs  # noqa: E402

TOP = "ostrel_core"
TIMESCALE = ("1ps", "1ps")
TOOLS = {"icarus": ("iverilog", "vvp"), "verilator": ("verilator",)}
BUILD_ARGS = {"icarus": ["-g2012"], "verilator": []}

CASES = [
    "cold_start_at_16_slow",
    "cold_start_at_20_slow",
    "cold_start_at_16_fast",
    "cold_start_at_20_fast",
    "gain_seed_high_by_40_percent_slow",
    "gain_seed_low_by_40_percent_slow",
    "word_beyond_every_band_slow",
    "word_beyond_every_band_fast",
    "word_changed_while_locked_slow",
    "phase_step_while_locked_slow",
    "phase_step_while_locked_fast",
    "forced_slip_is_counted_and_recovered_slow",
    "true_slip_is_realigned_slow",
    "count_of_a_low_dco_in_search_slow",
    "count_of_a_low_dco_in_search_fast",
    "retimer_skew_in_search_slow",
    "trials_above_8_ghz_in_search_fast",
    "ratio_seed_at_the_top_of_the_range_slow",
    "node_seeds_slow",
    "node_seeds_fast",
    "ratio_seeds_of_a_cold_start_at_16_fast",
    "saturated_bank_starts_a_search_slow",
]
RESET_CASES = ["outputs_known_through_reset", "outputs_known_through_reset_into_search"]
# the normaliser's cases run 14,000 to 24,000 reference cycles each, so Verilator alone takes them
NORMALISER_CASES = [
    f"saff_dither_seeds_{offset}_at_{fcw}_{corner}"
    for corner in ("slow", "fast") for fcw in (16, 20) for offset in ("high", "low")
] + [
    "ratio_seed_high_by_10_percent_spilling_up_slow",
    "ratio_seed_low_by_10_percent_spilling_down_fast",
    "ratio_seed_low_by_40_percent_spilling_up_slow",
    "ratio_seed_low_by_40_percent_spilling_down_fast",
    "gain_step_held_after_16384_tracking_cycles_slow",
    "ratio_through_a_temperature_ramp_at_16_fast",
    "ratio_through_a_temperature_ramp_at_20_slow",
]

PRESET_CASES = [
    "preset_then_word_changed_fast",
    "preset_three_percent_off_slow",
    "falling_medium_step_fails_calibration_slow",
    "preset_duty_seed_with_period_seed_40_percent_off_fast",
]
# 14,000 reference cycles, so Verilator alone takes it
PRESET_LONG_CASES = ["ratio_seed_zero_spilling_up_slow"]

# module and the cases that each simulator runs
RUNS = [
    ("test_search", {"icarus": CASES, "verilator": CASES}),
    ("test_reset", {"icarus": RESET_CASES}),
    ("test_normaliser", {"verilator": NORMALISER_CASES}),
    ("test_preset", {"icarus": PRESET_CASES, "verilator": PRESET_CASES + PRESET_LONG_CASES}),
]


class BenchError(RuntimeError):
    pass


def sources():
    return [ROOT / "rtl" / name for name in (ROOT / "rtl" / "files.f").read_text().split()]


def build(simulator, folder):
    for tool in TOOLS[simulator]:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")
    runner = get_runner(simulator)
    log = folder / f"build_{simulator}.log"
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / simulator,
                     build_args=BUILD_ARGS[simulator], timescale=TIMESCALE, always=True, log_file=log)
    except (subprocess.CalledProcessError, OSError, ValueError) as exc:
        raise BenchError(f"{simulator} did not build ({exc}), see {log}") from exc
    return runner


def run(runner, simulator, folder, module, names):
    """Run the named cases and return the results file, which may be missing."""
    results = folder / simulator / f"{module}_results.xml"
    log = folder / f"{module}_{simulator}.log"
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / simulator,
                    test_dir=folder / simulator / module, testcase=names, results_xml=str(results),
                    timescale=TIMESCALE, log_file=log)
    except SystemExit as exc:
        # the runner exits on a simulator error, which may still leave results
        print(f"{simulator} ended {module} with exit code {exc.code}, see {log}", file=sys.stderr)
    return results


def main(folder):
    started = time.monotonic()
    folder.mkdir(parents=True, exist_ok=True)
    verdicts = {}
    ran = 0
    problems = []
    unknown = None

    for simulator in ("icarus", "verilator"):
        try:
            runner = build(simulator, folder)
        except BenchError as exc:
            runner = None
            problems.append(str(exc))

        for module, by_simulator in RUNS:
            names = by_simulator.get(simulator)
            if not names:
                continue
            results = {name: None for name in names}
            if runner is not None:
                path = run(runner, simulator, folder, module, names)
                try:
                    results = case_results(path, names)
                    if module == "test_reset" and all(value is not None for value in results.values()):
                        unknown = unknown_outputs(path, names)
                except ResultsError as exc:
                    problems.append(f"{simulator}, {module}: {exc}")
            missing = [name for name, value in results.items() if value is None]
            if runner is not None and missing:
                problems.append(f"{simulator}, {module}: {', '.join(missing)} did not run")
            for name, value in results.items():
                verdicts[f"{name}_{simulator}"] = 1 if value is None else value
            ran += len(names) - len(missing)

    print(f"cases = {ran}")
    print(f"failures = {sum(verdicts.values())}")
    if unknown is not None:
        print(f"reset_unknown_outputs = {len(unknown)}")
    for name, value in verdicts.items():
        print(f"case_{name} = {value}")
    print(f"wall_s = {time.monotonic() - started:.0f}")

    if unknown:
        print(f"unknown outputs after reset in icarus: {', '.join(sorted(unknown))}", file=sys.stderr)
    if problems:
        for problem in problems:
            print(f"logic bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 1:
        where = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        where = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("logic bench: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(where.resolve()))
