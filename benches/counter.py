import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ostrel import counter_fit as fit  # noqa: E402
from ostrel import spice  # noqa: E402
from ostrel.measure import MeasurementError, crossings  # noqa: E402

FREQUENCY = 5.1e9
PERIOD = 1 / FREQUENCY
# full ramps of the sources, giving 15 ps and 20 ps from 20 to 80 %
CLOCK_EDGE = 25e-12
REFERENCE_EDGE = 33e-12
LOGIC_EDGE = 20e-12
BITS = 5
MODULUS = 2**BITS

COUNT_EDGES = 42
COUNT_START = 19
PHASES = 8
REFERENCE_SPACING = 4
SEQUENCE_PERIOD = 4.2 * PERIOD
RESOLUTION = 2e-12
CLOCK_TREE = "4f"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def waveform(initial, toggles, vdd, edge, stop):
    """Points of a logic waveform that starts at initial (0 or 1) and flips at each toggle time."""
    level = vdd * initial
    points = [(0.0, level)]
    for when in sorted(toggles):
        if when + edge / 2 >= stop:
            break
        points += [(when - edge / 2, level), (when + edge / 2, vdd - level)]
        level = vdd - level
    points.append((stop, level))
    return points


def inverted(points, vdd):
    return [(t, vdd - v) for t, v in points]


def source(name, node, points, resistance):
    return [f"v{name} {name}_src vss {pwl(points)}", f"r{name} {name}_src {node} {resistance}"]


def driver(name, node, points, vdd, fins):
    # the source is the complement of the wanted node, because a kit inverter drives the node
    return [
        f"v{name} {name}_src vss {pwl(inverted(points, vdd))}",
        f"r{name} {name}_src {name}_gate 1000",
        f"Ndrv_{name}_p {node} {name}_gate vdd vdd pmos_lvt l=20n nfin={fins}",
        f"Ndrv_{name}_n {node} {name}_gate vss vss nmos_lvt l=20n nfin={fins}",
    ]


def start_state(state, vdd, held=None):
    """Initial conditions for the counter state and, if given, the held count.

    The counter flops hold their output on the dynamic node qb while the clock is low. The levels
    stay off the rails because a device with no drain voltage makes the .ic matrix singular.
    """
    def inverse(value, k):
        return f"{(0.1 if (value >> k) & 1 else 0.9) * vdd:.4g}"

    values = [f"v(xcnt.xbit{k}.qb)={inverse(state, k)}" for k in range(BITS)]
    if held is not None:
        values += [f"v(xcnt.xhold{k}.s1)={inverse(held, k)}" for k in range(BITS)]
    return [".ic " + " ".join(values)]


def loads():
    # logic clock tree on ckr, one logic input on each count bit
    lines = [f"Ctree ckr vss {CLOCK_TREE}"]
    for k in range(BITS):
        lines += [f"Nlogic{k}_p logic{k} count{k} vdd vdd pmos_lvt l=20n nfin=2",
                  f"Nlogic{k}_n logic{k} count{k} vss vss nmos_lvt l=20n nfin=2"]
    return lines


# operating point settings, tried in turn: the counter flops leave nodes floating while the clock
# is static, so every setting has a shunt, and gmin stepping can stop on a singular matrix that
# source stepping avoids
OPERATING_POINT = ["rshunt=1e9", "rshunt=1e9 gminsteps=0", "rshunt=1e10 gminsteps=0"]


def deck(corner, title, body, stop, vectors, options):
    lines = [f"* {title}"] + corner.header_lines()
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0"] + body
    lines += [f".options method=trap klu {options}", f".tran 0.5p {stop:.6g} 0 1p"]
    lines.append(spice.control("run", "wrdata wave.txt " + " ".join(f"v({v})" for v in vectors)))
    return "\n".join(lines) + "\n.end\n"


def simulate(corner, folder, title, body, stop, vectors):
    stop = float(f"{stop:.6g}")
    folder.mkdir(parents=True, exist_ok=True)
    for attempt, options in enumerate(OPERATING_POINT, 1):
        try:
            spice.run(deck(corner, title, body, stop, vectors, options), folder, title)
            break
        except spice.SimulationError as error:
            if "singular matrix" not in str(error) or attempt == len(OPERATING_POINT):
                raise
    time, waves = spice.read_wrdata(folder / "wave.txt", vectors)
    spice.check_span(time, stop)
    return time, waves


COUNTER_BITS = [f"xcnt.q{k}" for k in range(BITS)]
COUNT_PORTS = [f"count{k}" for k in range(BITS)]
COUNTER = "xcnt vdd vss ckv_c ckr count0 count1 count2 count3 count4 counter"


def count_deck(corner, folder):
    """Counter and retimer on one ckv_c, reference edges at stepped phases, then a clear."""
    vdd = corner.vdd
    rises = 100e-12 + PERIOD * np.arange(COUNT_EDGES)
    falls = rises + PERIOD / 2
    en_fall = falls[-1] + 0.2 * PERIOD
    stop = en_fall + 0.45e-9

    # reference rises a stepped fraction of a period ahead of its sampling edge
    reference = []
    for k in range(PHASES):
        rise = falls[3 + REFERENCE_SPACING * k] - (k + 0.5) / PHASES * PERIOD
        reference += [rise, rise + 2.5 * PERIOD]
    reference.append(rises[3 + REFERENCE_SPACING * PHASES])

    # en drops with the clock stopped low and the retimed level high
    body = source("ckv_c", "ckv_c", waveform(0, np.concatenate([rises, falls]), vdd, CLOCK_EDGE, stop), 200)
    body += source("fref_b", "fref_b", waveform(0, reference, vdd, REFERENCE_EDGE, stop), 200)
    body += driver("en", "en", waveform(0, [30e-12, en_fall], vdd, LOGIC_EDGE, stop), vdd, 2)
    body += driver("bypass", "bypass", waveform(0, [], vdd, LOGIC_EDGE, stop), vdd, 2)
    body += ["xret vdd vss fref_b ckv_c en bypass ckr retimer", COUNTER]
    body += loads() + start_state(COUNT_START, vdd)
    vectors = ["ckv_c", "fref_b", "en", "ckr"] + COUNTER_BITS + COUNT_PORTS
    time, waves = simulate(corner, folder, "count", body, stop, vectors)

    half = vdd / 2
    clock_rises = crossings(time, waves["ckv_c"], half, "rise")
    clock_falls = crossings(time, waves["ckv_c"], half, "fall")
    if clock_rises.size != COUNT_EDGES:
        raise MeasurementError(f"{clock_rises.size} ckv_c rising edges, {COUNT_EDGES} driven")
    bits = [waves[b] for b in COUNTER_BITS]
    windows = np.append(clock_rises, clock_rises[-1] + PERIOD)
    states = fit.sample_states(time, bits, windows - 0.1 * PERIOD, vdd)
    if states[0] != COUNT_START:
        raise MeasurementError(f"the counter started in state {states[0]}, not {COUNT_START}")
    # the first edge starts from the .ic levels, so its timing is left out
    first_change, last_change = fit.change_times(time, bits, windows[1:], half)

    # nominal captures from the real retimer
    en_low = crossings(time, waves["en"], half, "fall")
    if en_low.size != 1:
        raise MeasurementError("en did not fall once")
    ckr_rises = crossings(time, waves["ckr"], half, "rise")
    if ckr_rises.size != PHASES + 1 or ckr_rises[-1] > clock_rises[-1]:
        raise MeasurementError(f"{ckr_rises.size} retimed ckr edges, {PHASES + 1} expected")
    delays = ckr_rises - fit.latest_before(clock_rises, ckr_rises)
    retimer = ckr_rises - fit.latest_before(clock_falls, ckr_rises)
    reference = fit.latest_before(crossings(time, waves["fref_b"], half, "rise"), ckr_rises)
    lead = fit.latest_before(clock_falls, ckr_rises) - reference
    (folder / "captures.txt").write_text("".join(
        f"fref_b {a * 1e12:6.1f} ps ahead of the sampling edge: ckr {b * 1e12:6.1f} ps after ckv_c rose, "
        f"{c * 1e12:5.1f} ps after it fell\n" for a, b, c in zip(lead, delays, retimer)))

    # held count against the counter, and no output move between captures; the register holds
    # its power-up state, which may settle late, until the first capture
    ports = [waves[p] for p in COUNT_PORTS]
    held = fit.sample_states(time, ports, ckr_rises + PERIOD, vdd)
    entered = states[np.searchsorted(clock_rises, ckr_rises)]
    wrong_captures = np.count_nonzero(held != entered)
    moves = fit.bit_crossings(time, ports, half)
    stray = fit.stray_moves(moves[moves > ckr_rises[0]], ckr_rises, PERIOD / 2)

    cleared = fit.stays_low(time, waves["ckr"], en_low[0] + 0.2e-9, time[-1], 0.2 * vdd)
    return dict(states=states, entered=states[2:], first=first_change, last=last_change, delays=delays,
                retimer=retimer, hold_errors=int(wrong_captures + stray), cleared=cleared)


def next_after(times, when):
    return times[np.searchsorted(times, when)]


def sequence_deck(corner, folder):
    """Bypass asserted and released at several phases of fref_b and ckv_c, then a clear."""
    vdd = corner.vdd
    cycle = SEQUENCE_PERIOD
    rises = 0.2e-9 + cycle * np.arange(10)
    falls = rises + cycle / 2
    en_rise = rises[0] + 0.3 * cycle
    en_fall = rises[8] + 0.4 * cycle
    stop = en_fall + 0.45e-9

    # ring held low while en is low, stopped high when en falls
    clock_rises = en_rise + 50e-12 + PERIOD * np.arange(int((en_fall - en_rise) / PERIOD))
    clock_falls = clock_rises[:-1] + PERIOD / 2

    # bypass events where fref_b and the retimed signal are: both low, fref_b high alone,
    # both high, or the retimed signal high alone
    def before_retimed(edge):
        return 0.5 * (edge + 20e-12 + next_after(clock_falls, edge + 20e-12))

    events = [
        rises[1] + 0.85 * cycle,
        before_retimed(rises[2]),
        rises[2] + 0.38 * cycle,
        before_retimed(falls[3]),
        before_retimed(rises[4]),
        rises[5] + 0.38 * cycle,
        before_retimed(falls[5]),
        rises[6] + 0.85 * cycle,
        rises[7] + 0.85 * cycle,
    ]

    body = source("ckv_c", "ckv_c", waveform(0, np.concatenate([clock_rises, clock_falls]), vdd,
                                             CLOCK_EDGE, stop), 200)
    body += source("fref_b", "fref_b", waveform(0, np.concatenate([rises, falls]), vdd, REFERENCE_EDGE, stop),
                   200)
    body += driver("en", "en", waveform(0, [en_rise, en_fall], vdd, LOGIC_EDGE, stop), vdd, 2)
    body += driver("bypass", "bypass", waveform(1, events, vdd, LOGIC_EDGE, stop), vdd, 2)
    body += ["xret vdd vss fref_b ckv_c en bypass ckr retimer", COUNTER] + loads() + start_state(0, vdd)
    vectors = ["ckv_c", "fref_b", "en", "bypass", "ckr", "xret.rt"]
    time, waves = simulate(corner, folder, "sequence", body, stop, vectors)

    half = vdd / 2
    en_low = crossings(time, waves["en"], half, "fall")
    if en_low.size != 1:
        raise MeasurementError("en did not fall once")
    toggles = sum(crossings(time, waves["bypass"], half, sense).size for sense in ("rise", "fall"))
    if toggles != len(events):
        raise MeasurementError(f"bypass moved {toggles} times, {len(events)} driven")

    # one ckr edge for each fref_b edge while en is high
    live = en_low[0]
    wrong = 0
    for sense in ("rise", "fall"):
        reference = crossings(time, waves["fref_b"], half, sense)
        edges = crossings(time, waves["ckr"], half, sense)
        wrong += fit.window_edge_errors(reference[reference < live], edges[edges < live], 10e-12, live)
    running = time < live
    short = fit.short_pulses(time[running], waves["ckr"][running], half, 100e-12)
    runt = fit.runts(time[running], waves["ckr"][running], 0.2 * vdd, 0.8 * vdd)
    cleared = fit.stays_low(time, waves["ckr"], live + 0.2e-9, time[-1], 0.2 * vdd)
    return dict(glitches=int(wrong + short + runt), cleared=cleared)


def capture_passes(corner, folder, state, target, retimer_delay, side):
    """One capture: the counter steps from state to state + 1, ckr is aimed at target after that edge.

    On the setup side the hold register must take state + 1, on the hold side it must keep state.
    Returns whether it did, and the measured ckr delay from the counter edge.
    """
    vdd = corner.vdd
    edge = 120e-12 + PERIOD
    sample = edge + target - retimer_delay
    stop = sample + 0.16e-9

    # one edge from state - 1 first, so the tested edge starts from real levels; the retimer
    # gets its own clock so that its sampling edge slides against the counter
    clock = waveform(0, [edge - PERIOD, edge - PERIOD / 2, edge, edge + PERIOD / 2], vdd, CLOCK_EDGE, stop)
    body = source("ckv_c", "ckv_c", clock, 200)
    body += source("ckv_r", "ckv_r", waveform(0, [sample - PERIOD / 2, sample], vdd, CLOCK_EDGE, stop), 200)
    body += source("fref_b", "fref_b", waveform(0, [sample - 70e-12], vdd, REFERENCE_EDGE, stop), 200)
    body += driver("en", "en", waveform(0, [20e-12], vdd, LOGIC_EDGE, stop), vdd, 2)
    body += driver("bypass", "bypass", waveform(0, [], vdd, LOGIC_EDGE, stop), vdd, 2)
    body += ["xret vdd vss fref_b ckv_r en bypass ckr retimer", COUNTER]
    # the register starts from the complement of the wanted count, because a slave that switches
    # during the capture disturbs the master and narrows the window
    wanted = state if side == "hold" else (state + 1) % MODULUS
    body += loads() + start_state((state - 1) % MODULUS, vdd, held=wanted ^ (MODULUS - 1))
    vectors = ["ckv_c", "ckr"] + COUNTER_BITS + COUNT_PORTS
    time, waves = simulate(corner, folder, "capture", body, stop, vectors)

    half = vdd / 2
    clock_rises = crossings(time, waves["ckv_c"], half, "rise")
    ckr_rises = crossings(time, waves["ckr"], half, "rise")
    if clock_rises.size != 2 or ckr_rises.size != 1:
        raise MeasurementError(f"capture run aimed at {target * 1e12:.1f} ps: {clock_rises.size} ckv_c "
                               f"and {ckr_rises.size} ckr edges")
    before = fit.sample_states(time, [waves[b] for b in COUNTER_BITS], [clock_rises[1] - 0.1 * PERIOD], vdd)[0]
    if before != state:
        raise MeasurementError(f"capture run: the counter reached {before}, not {state}")
    held = fit.sample_states(time, [waves[p] for p in COUNT_PORTS], [time[-1]], vdd)[0]
    return held == wanted, ckr_rises[0] - clock_rises[1]


class Sweep:
    """Bisection of the ckr delay on one side of one counter transition."""

    def __init__(self, corner, folder, state, retimer_delay, side):
        self.corner = corner
        self.folder = folder
        self.state = state
        self.retimer_delay = retimer_delay
        self.side = side
        self.measured = {}
        self.log = []

    def passes(self, target):
        run = self.folder / f"run{len(self.measured):02d}"
        ok, delay = capture_passes(self.corner, run, self.state, target, self.retimer_delay, self.side)
        self.measured[target] = delay
        self.log.append(f"{self.side} from state {self.state}: ckr {delay * 1e12:7.2f} ps after the edge, "
                        f"{'captured' if ok else 'failed'}")
        return ok

    def boundary(self, good, bad):
        failing, _ = fit.bisect_boundary(self.passes, good, bad, RESOLUTION)
        return self.measured[failing]


def main():
    corner = spice.corner_from_env()
    root = Path(corner.folder)

    count = count_deck(corner, root / "count")
    bypass = sequence_deck(corner, root / "sequence")

    # capture boundaries at the slowest and fastest counter transitions, and at the wrap
    nominal = float(np.median(count["delays"]))
    retimer_delay = float(np.median(count["retimer"]))
    setup_states = fit.extreme_states(count["last"], count["entered"], "latest", 1) + [0]
    hold_states = fit.extreme_states(count["first"], count["entered"], "earliest", 1) + [0]
    sweeps = [("setup", (s - 1) % MODULUS, nominal, 0.0) for s in sorted(set(setup_states))]
    sweeps += [("hold", (s - 1) % MODULUS, nominal - PERIOD, 80e-12) for s in sorted(set(hold_states))]

    def boundary(job):
        side, state, good, bad = job
        sweep = Sweep(corner, root / f"{side}{state:02d}", state, retimer_delay, side)
        return sweep.boundary(good, bad), sweep.log

    results = [boundary(job) for job in sweeps]
    (root / "capture_sweep.txt").write_text("\n".join(line for _, log in results for line in log) + "\n")
    setup_fails = [f for (f, _), job in zip(results, sweeps) if job[0] == "setup"]
    hold_fails = [PERIOD + f for (f, _), job in zip(results, sweeps) if job[0] == "hold"]
    setup, hold = fit.capture_slacks(count["delays"], setup_fails, hold_fails)
    figures = {
        "count_errors": fit.count_errors(count["states"], MODULUS),
        "counter_settle_ps": float(np.max(count["last"])) * 1e12,
        "capture_margin_ps": min(setup, hold) * 1e12,
        "capture_setup_slack_ps": setup * 1e12,
        "capture_hold_slack_ps": hold * 1e12,
        "hold_errors": count["hold_errors"],
        "retimer_delay_ps": float(np.max(count["retimer"])) * 1e12,
        "bypass_glitches": bypass["glitches"],
        "retimer_clear_ok": int(count["cleared"] and bypass["cleared"]),
    }
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.2f}")
        else:
            print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"counter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
