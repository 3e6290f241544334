"""Block measurements that the loop benches make again at their own corner."""
from pathlib import Path

from ostrel import dco_fit, dco_runs, tdc_runs
from ostrel.measure import MeasurementError
from ostrel.spice import ROOT

# a period estimate this far above the target's keeps the search's slowest bands inside the window
SEARCH_SLACK = 1.8
COARSE_TOP = 2**dco_fit.COARSE_BITS - 1
MEDIUM_MID = 32
FINE_MID = 16
MEDIUM_PROBE = 8
FINE_PROBE = 8


class CodeSearch:
    """Single-code runs of the dco with its next stages, from one captured running state."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        netlist = corner.netlist or ROOT / "circuits/dco.sp"
        self.units = dco_fit.bank_units(dco_fit.read_netlist(netlist))
        stopped, _ = dco_runs.stopped_state(corner, self.units, self.folder)
        self.state, fastest, _ = dco_runs.running_state(corner, self.units, stopped, self.folder)
        self.longest = min(dco_runs.LONGEST_STEP, fastest / dco_runs.STEPS_PER_FASTEST)
        self.runs = 0
        self.measured = {}

    def frequency(self, code, period_estimate):
        code = tuple(int(c) for c in code)
        if code not in self.measured:
            tag = f"search{self.runs:02d}"
            self.runs += 1
            dco_runs.simulate(self.corner, self.units, self.state, self.folder, tag,
                              [(tag, code, f"{period_estimate:.4e}")], self.longest, dco_runs.DETAIL_PERIODS)
            self.measured[code] = dco_runs.measure_run(self.folder, tag, self.corner.vdd / 2,
                                                       dco_runs.DETAIL_PERIODS)
        return self.measured[code]


def start_codes(corner, target_hz, folder):
    """Bank codes (connected units) that bracket target_hz at this corner.

    A binary search of the coarse code at mid-scale medium and fine, then the medium code from
    one medium step, then the two fine codes whose frequencies straddle the target. fraction is
    where the target lies between them, in connected fine units above fine."""
    search = CodeSearch(corner, folder)
    slow = SEARCH_SLACK / target_hz

    # a connected unit lowers the frequency: the first band at or below the target
    low, high = 0, COARSE_TOP
    while low < high:
        middle = (low + high) // 2
        if search.frequency((middle, MEDIUM_MID, FINE_MID), slow) > target_hz:
            low = middle + 1
        else:
            high = middle
    candidates = [c for c in (low - 1, low) if 0 <= c <= COARSE_TOP]

    # of the two bands around the target, the one whose medium code lands nearer mid-scale
    best = None
    for coarse in candidates:
        centre = search.frequency((coarse, MEDIUM_MID, FINE_MID), slow)
        probe = search.frequency((coarse, MEDIUM_MID + MEDIUM_PROBE, FINE_MID), slow)
        medium_hz = (centre - probe) / MEDIUM_PROBE
        if medium_hz <= 0:
            raise MeasurementError(f"medium units do not lower the frequency in band {coarse}")
        medium = MEDIUM_MID + (centre - target_hz) / medium_hz
        if best is None or abs(medium - MEDIUM_MID) < abs(best[1] - MEDIUM_MID):
            best = (coarse, medium, medium_hz)
    coarse, medium, medium_hz = best
    medium = int(min(max(round(medium), 0), dco_fit.MEDIUM_UNITS))

    # fine step in this band, then the pair that straddles the target
    centre = search.frequency((coarse, medium, FINE_MID), 1 / target_hz * 1.1)
    probe = search.frequency((coarse, medium, FINE_MID + FINE_PROBE), 1 / target_hz * 1.1)
    fine_hz = (centre - probe) / FINE_PROBE
    if fine_hz <= 0:
        raise MeasurementError("fine units do not lower the frequency")
    fine = int(min(max(FINE_MID + (centre - target_hz) // fine_hz, 0), dco_fit.FINE_UNITS - 1))
    for _ in range(4):
        above = search.frequency((coarse, medium, fine), 1.1 / target_hz)
        below = search.frequency((coarse, medium, fine + 1), 1.1 / target_hz)
        if above >= target_hz >= below:
            break
        fine = int(min(max(fine + (1 if below > target_hz else -1), 0), dco_fit.FINE_UNITS - 1))
    else:
        raise MeasurementError(f"no pair of fine codes brackets {target_hz / 1e9} GHz at {corner.name}")
    return dict(coarse=coarse, medium=medium, fine=fine, fraction=(above - target_hz) / (above - below),
                fine_hz=above - below, medium_hz=medium_hz, above=above, below=below, runs=search.runs)


def tdc_step(corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (step, _), _, _ = tdc_runs.measure_line(corner, folder)
    return step
