import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ostrel import cosim, measure, spice, top  # noqa: E402
from ostrel.blocks import dco_codes_for, tdc_step  # noqa: E402

FCW = 20
TRACK_CYCLES = 45
HELD = 25
SETPOINT_TAPS = 4
LEAST_START_ERROR = 60e-12
STATE_TRACK = 3

WATCH = ["xa.ckv_b", "xa.fref_tdc", "xa.xtdc.tap4", "xa.xtdc.tap32", "state_obs0", "state_obs1",
         "state_obs2", "state_obs3"]


def observed(deck):
    lines = [deck]
    for i in range(4):
        lines.append(f"astate_obs{i} [d_state{i}] [state_obs{i}] state_view")
    lines.append(".model state_view dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p")
    return "\n".join(lines)


def write_deck(corner, start, tstop, step_at=None, step=0.0, stop_at=None):
    header = corner.header_lines() + spice.hierarchy("tdc", "ostrel_analog")
    body = top.closed_loop(start, tstop, step_at=step_at, step=step)
    probes = " ".join(f"v({n})" for n in WATCH)
    analysis = [f".tran 1p {tstop}", ".options method=trap"]
    deck = "\n".join([f"* ostrel closed loop, fcw {FCW}, {corner.name}", *header, observed(body),
                      *analysis, spice.control("run", "rusage time", "rusage tranpoints",
                                               f"wrdata loop.txt {probes}"), ".end", ""])
    return deck


def waves(folder, tstop):
    time, wave = spice.read_wrdata(Path(folder) / "loop.txt", WATCH)
    spice.check_span(time, tstop)
    return time, wave


def tracking_edges(time, wave, vdd):
    ref = measure.crossings(time, wave["xa.fref_tdc"], vdd / 2, "rise")
    dco = measure.crossings(time, wave["xa.ckv_b"], vdd / 2, "rise")
    state = sum((wave[f"state_obs{i}"] > 0.5).astype(int) << i for i in range(4))
    tracking = time[state == STATE_TRACK]
    if tracking.size == 0:
        raise measure.MeasurementError("the logic never reached tracking")
    # the first reference edge whose sample the tracking logic acts on
    first = int(np.searchsorted(ref, tracking[0]))
    return ref, dco, max(first - 1, 0)


def setpoint_delay(time, wave, vdd, dco):
    # the setpoint is the time an edge takes from the line's input to tap 4
    tap4 = measure.crossings(time, wave["xa.xtdc.tap4"], vdd / 2, "rise")
    tap32 = measure.crossings(time, wave["xa.xtdc.tap32"], vdd / 2, "rise")
    index = np.searchsorted(tap4, dco)
    valid = index < tap4.size
    delay4 = tap4[index[valid]] - dco[valid]
    index = np.searchsorted(tap32, dco)
    valid = index < tap32.size
    delay32 = tap32[index[valid]] - dco[valid]
    if delay4.size < 10 or delay32.size < 10:
        raise measure.MeasurementError("too few edges through the delay line")
    return float(np.median(delay4)), float(np.median(delay32)) / 32


def main():
    corner = spice.corner_from_env()
    folder = corner.folder
    codes = dco_codes_for(corner, FCW * top.FREF, folder / "dco")
    step_s = tdc_step(corner, folder / "tdc")
    period = 1 / (FCW * top.FREF)
    start = top.Start(
        fcw=FCW, coarse=codes["coarse"], medium=codes["medium"], fine=codes["fine"],
        gain_seed=round(codes["fine_hz"] / top.FREF * 2**18),
        period_seed=round(period / step_s * 256),
        ratio_seed=round(codes["medium_hz"] / codes["fine_hz"] * 256))

    # short run to find the start-up phase, then the closed loop with a reference phase step
    # chosen so that the loop starts at least LEAST_START_ERROR from the setpoint
    pre_stop = 12 / top.FREF
    spice.run(write_deck(corner, start, pre_stop), folder / "start", "loop")
    time, wave = waves(folder / "start", pre_stop)
    ref, dco, first = tracking_edges(time, wave, corner.vdd)
    setpoint, _ = setpoint_delay(time, wave, corner.vdd, dco)
    natural = measure.phase_errors(ref[first:first + 1], dco, setpoint)[0]
    shift = 0.0
    if abs(natural) < LEAST_START_ERROR:
        shift = (LEAST_START_ERROR + 20e-12) * (1 if natural >= 0 else -1) - natural
    tstop = (first + TRACK_CYCLES + 1) / top.FREF + start.reference_delay
    # the reference edges from `first` on are moved by `shift`, a phase step of the reference
    spice.run(write_deck(corner, start, tstop, step_at=first, step=shift), folder / "loop", "loop")
    text = (folder / "loop" / "loop.log").read_text()
    time, wave = waves(folder / "loop", tstop)
    ref, dco, first = tracking_edges(time, wave, corner.vdd)
    setpoint, step_run = setpoint_delay(time, wave, corner.vdd, dco)
    errors = measure.phase_errors(ref[first:], dco, setpoint)
    counts = measure.edge_counts(ref[first:], dco)
    if errors.size < TRACK_CYCLES:
        raise measure.MeasurementError(f"only {errors.size} tracking edges")
    errors = errors[:TRACK_CYCLES]
    held = measure.held_error(errors, HELD, step_run)
    count_errors = measure.count_errors(counts[:TRACK_CYCLES - 1], FCW, TRACK_CYCLES - HELD)
    steps = spice.measures(text.replace("Transient timepoints", "tranpoints"), ["tranpoints"])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    np.savetxt(folder / "lock_errors.csv", np.column_stack([ref[first:first + errors.size], errors]),
               delimiter=",", header="reference_edge_s,phase_error_s", comments="")
    print(f"held_error_steps = {held:.4g}")
    print(f"initial_error_ps = {abs(errors[0]) * 1e12:.4g}")
    print(f"count_errors = {count_errors}")
    print(f"natural_start_error_ps = {natural * 1e12:.4g}")
    print(f"reference_step_ps = {shift * 1e12:.4g}")
    print(f"step_ps = {step_run * 1e12:.4g}")
    print(f"preset_coarse = {codes['coarse']}")
    print(f"preset_medium = {codes['medium']}")
    print(f"preset_fine = {codes['fine']}")
    print(f"sim_steps = {steps['tranpoints']:.0f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as exc:
        print(f"lock bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
