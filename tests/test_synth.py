import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "synth.sh"
CASES = ROOT / "tests" / "cases" / "synth"
ROW = re.compile(r"^(\S+)\s+(\d+) cells\s+([\d.]+) um2")


def synth(tmp_path, top="pair", mode="hier", files=CASES / "files.f", **changes):
    env = dict(os.environ, SYNTH_FILES=str(files), SYNTH_OUT=str(tmp_path))
    for name, value in changes.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    return subprocess.run(["bash", str(SCRIPT), top, mode], capture_output=True, text=True, env=env, timeout=300)


def rows(stdout):
    return {match[1]: int(match[2]) for match in map(ROW.match, stdout.splitlines()) if match}


def test_hierarchy_counts_each_module_and_the_whole(tmp_path):
    run = synth(tmp_path)
    assert run.returncode == 0, run.stderr
    # a flip-flop and an inverter a held bit, and an xor a bit of the low half
    assert rows(run.stdout) == {"held$pair.u_high": 8, "held$pair.u_low": 16, "pair": 8, "design": 32}
    assert re.search(r"^wall time \d+ s \(pair, hier\)$", run.stdout, re.M)
    assert (tmp_path / "pair_hier.log").is_file()


def test_flattened_run_keeps_every_flip_flop(tmp_path):
    run = synth(tmp_path, mode="flat")
    assert run.returncode == 0, run.stderr
    counted = rows(run.stdout)
    assert list(counted) == ["pair"]
    stat = (tmp_path / "pair_flat.stat").read_text()
    flops = sum(int(line.split()[1]) for line in stat.splitlines() if "DFF" in line)
    assert flops == 12
    assert 12 < counted["pair"] <= 32


@pytest.mark.parametrize("top, mode, files, message", [
    ("pair", "flattened", CASES / "files.f", "neither hier nor flat"),
    ("pair", "hier", CASES / "absent.f", "is missing"),
    ("absent_top", "hier", CASES / "files.f", ""),
])
def test_bad_arguments_fail(tmp_path, top, mode, files, message):
    run = synth(tmp_path, top, mode, files)
    assert run.returncode != 0
    assert message in run.stderr
    assert not rows(run.stdout)


def test_empty_file_list_fails(tmp_path):
    empty = tmp_path / "empty.f"
    empty.write_text("\n")
    run = synth(tmp_path, files=empty)
    assert run.returncode != 0 and "names no source" in run.stderr


def test_missing_flow_home_fails(tmp_path):
    run = synth(tmp_path, FLOW_HOME=None)
    assert run.returncode != 0 and "FLOW_HOME" in run.stderr
