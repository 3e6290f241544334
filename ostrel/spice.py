import os
import re
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"
PROCESS_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
DONE = "ostrel_analysis_done"


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cscale: float
    cwire: float
    sigvt: float
    header: Path | None = None
    netlist: Path | None = None
    folder: Path = field(default_factory=Path.cwd)
    # threshold sigma of a one-fin device, V, drawn from seed; 0 leaves every device at its model
    mismatch: float = 0.0
    seed: int | None = None

    def header_lines(self):
        # signoff writes the header and netlist; outside it, and for a seed of its own, the same
        # lines are made here, because ngspice takes the first seed option it reads
        if self.header is not None and self.seed is None:
            lines = [f".include {self.header}"]
        else:
            lines = [
                f".include {MODELS / PROCESS_FILE[self.process]}",
                f".temp {self.temp}",
                f".param vdd={self.vdd}",
                f".param cscale={self.cscale}",
                f".param cwire={self.cwire}",
                f".param sigvt={self.sigvt}",
            ]
            if self.seed is not None:
                lines.insert(1, f".option seed={int(self.seed)}")
        lines.append(f".param mismatch_vt={self.mismatch}")
        if self.netlist is not None:
            lines.append(f".include {self.netlist}")
        else:
            for name in LEAF_CELLS:
                lines.append(f".include {ROOT / 'circuits' / (name + '.sp')}")
        return lines


LEAF_CELLS = ["dco", "clkbuf", "tdc_line", "saff", "counter", "retimer", "refbuf", "saff_dither"]

TYPICAL = dict(name="typical", process="tt", vdd=0.70, temp=25, cscale=1.0, cwire=1.5e-16, sigvt=0.02)
SLOW = dict(name="slow", process="ss", vdd=0.665, temp=100, cscale=1.1, cwire=1.5e-16, sigvt=0.02)
FAST = dict(name="fast", process="ff", vdd=0.735, temp=0, cscale=0.9, cwire=1.5e-16, sigvt=0.02)
CORNERS = {c["name"]: c for c in (TYPICAL, SLOW, FAST)}


def corner_from_env(default="typical"):
    env = os.environ
    if "SIGNOFF_CORNER" in env:
        return Corner(
            name=env["SIGNOFF_CORNER"],
            process=env["SIGNOFF_PROCESS"],
            vdd=float(env["SIGNOFF_VDD"]),
            temp=float(env["SIGNOFF_TEMP"]),
            cscale=float(env["SIGNOFF_CSCALE"]),
            cwire=float(env["SIGNOFF_CWIRE"]),
            sigvt=float(env["SIGNOFF_SIGVT"]),
            header=Path(env["SIGNOFF_HEADER"]),
            netlist=Path(env["SIGNOFF_NETLIST"]),
            folder=Path(env["SIGNOFF_DIR"]),
        )
    return Corner(**CORNERS[default])


def with_temperature(corner, temp):
    # a bench that needs another temperature writes its own header
    return replace(corner, temp=temp, header=None)


def hierarchy(*names):
    return [f".include {ROOT / 'circuits' / (n + '.sp')}" for n in names]


def run(deck, folder, name, timeout=None, threads=1):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads={int(threads)}\nosdi {OSDI}\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from exc
    text = proc.stdout + proc.stderr
    log.write_text(text)
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {proc.returncode}, see {log}")
    # a singular-matrix warning on the way to an operating point that gmin or source stepping
    # then finds is not a failure; a failed operating point prints an error
    for pattern in (r"(?im)^\s*error", r"(?i)simulation\(s\) aborted", r"(?i)timestep too small",
                    r"(?i)no such vector"):
        if re.search(pattern, text):
            raise SimulationError(f"{name}: ngspice reported '{pattern}', see {log}")
    if DONE not in text:
        raise SimulationError(f"{name}: the analysis did not reach its end, see {log}")
    return text


def control(*lines):
    # every deck ends its control block with the marker, printed only after the analyses ran
    body = "\n".join(lines)
    return f".control\n{body}\necho {DONE}\n.endc\n"


def measures(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not found:
            raise SimulationError(f"measure {name} was not printed")
        try:
            values[name] = float(found[-1])
        except ValueError as exc:
            raise SimulationError(f"measure {name} failed ({found[-1]})") from exc
    return values


def read_wrdata(path, names):
    # wrdata writes a time column before every vector
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    if data.shape[0] < 3:
        raise SimulationError(f"{path}: only {data.shape[0]} points")
    # event-driven models repeat a time point; the later value stands
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    if np.any(np.diff(data[keep, 0]) <= 0):
        raise SimulationError(f"{path}: time runs backwards")
    data = data[keep]
    time = data[:, 0]
    return time, {n: data[:, 2 * i + 1] for i, n in enumerate(names)}


def check_span(time, tstop):
    if time[-1] < tstop * (1 - 1e-6):
        raise SimulationError(f"transient stopped at {time[-1]:.4g} s of {tstop:.4g} s")
