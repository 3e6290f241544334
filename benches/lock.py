import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ostrel import dco_fit, dither_fit, measure, spice, tdc_fit, tdc_runs, top  # noqa: E402
from ostrel.blocks import codes_near  # noqa: E402
from ostrel.model.dco import FitError, local_fit  # noqa: E402
from ostrel.model.figures import Model, ModelError, phase_step  # noqa: E402
from ostrel.model.tdc import TdcError, TdcFit  # noqa: E402
from ostrel.retimer_fit import SAFF_EDGE_DECISION  # noqa: E402

FCW = 20
# The type I pull-in closes about 0.24 of the error a cycle after two cycles of delay, so a start
# of 70 ps (fast) takes 9 cycles to come within two steps, then the held window.
TRACK_CYCLES = 35
HELD = 25
SETPOINT_TAPS = 4
START_TARGET = 66e-12
# The preset start waits two cycles, the first under bypass while the ring starts, so the first
# tracked edge follows the reset synchroniser's two edges, reset, the wait and alignment.
PRESET_WAIT = 1
FIRST_EDGE = 5
STATE_ACQUIRE = 6
STATE_TRACK = 3
MAX_STEP = 2.5e-12
# the saff clock follows its input edge within this, and holds its delay to this before the dither runs
DITHER_REACH = 1e-9
DITHER_STILL = 1e-12

DITHER_PINS = [f"dither{i}" for i in range(top.DITHER_BITS)]
COUNT_PINS = [f"count{i}" for i in range(5)]
WATCH = (["xa.ckv_b", "xa.fref_tdc", "xa.xtdc.tap4", "state_obs0", "state_obs1", "state_obs2",
          "state_obs3"] + [f"q{k}" for k in range(32)] + ["xa.frefi"] + DITHER_PINS + ["ckr"] + COUNT_PINS)
QUIET = 2.5e-9
WORD_READ = 1e-9
# the logic reads the last judged cycle's count on the falling edge of ckr, about 2.1 ns after the edge
TAIL = 2.5e-9


def observed(deck):
    lines = [deck]
    for i in range(4):
        lines.append(f"astate_obs{i} [d_state{i}] [state_obs{i}] state_view")
    lines.append(".model state_view dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p")
    return "\n".join(lines)


def start_control(corner, start):
    """Stop when the logic aligns, wait until the reference is low, read the start-up phase the
    next reference edge will see, and step the reference phase so that the loop starts
    START_TARGET from the edge's arrival at tap 4, on the side where it already was. The decoded
    setpoint lies within about a step of that arrival, so the start error stays above 50 ps."""
    half = corner.vdd / 2
    period = 1 / (FCW * top.FREF)
    rest = " ".join(f"{v:.6g}" for v in top.reference_pulse(start.reference_delay, corner.vdd)[3:])
    return [
        "stop when v(state_obs1) > 0.5",
        "run",
        f"let quiet = time[length(time)-1] + {QUIET:.4e}",
        "delete all",
        "stop when time > $&quiet",
        "resume",
        f"meas tran tprev when v(xa.fref_tdc)={half} rise=LAST",
        f"meas tran tlast when v(xa.xtdc.tap4)={half} rise=LAST",
        f"let natural = tprev + {1 / top.FREF:.6e} - tlast",
        f"let natural = natural - {period:.6e}*floor(natural/{period:.6e} + 0.5)",
        f"let shift = {-START_TARGET:.3e} - natural",
        "if natural >= 0",
        f"  let shift = {START_TARGET:.3e} - natural",
        "end",
        f"let delay = {start.reference_delay:.6e} + shift",
        f"alter @vref[pulse] = [ 0 {corner.vdd} $&delay {rest} ]",
        "let first_edge = tprev + {:.6e} + shift".format(1 / top.FREF),
        "print natural shift first_edge",
        "delete all",
        "resume",
    ]


def write_deck(corner, start, tstop, stepped=True):
    header = corner.header_lines() + spice.hierarchy("tdc", "ostrel_analog")
    body = top.closed_loop(start)
    probes = " ".join(f"v({n})" for n in WATCH)
    analysis = [f".save {probes}", f".tran 1p {tstop} 0 {MAX_STEP} uic", ".options method=trap klu rshunt=1e9"]
    steps = ["run"]
    if stepped:
        steps = start_control(corner, start)
    deck = "\n".join([f"* ostrel closed loop, fcw {FCW}, {corner.name}", *header, observed(body),
                      *analysis, spice.control(*steps, "rusage time", "rusage tranpoints",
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
    tracking = time[(state == STATE_ACQUIRE) | (state == STATE_TRACK)]
    if tracking.size == 0:
        raise measure.MeasurementError("the logic never reached tracking")
    # the first reference edge whose sample the tracking logic acts on
    first = int(np.searchsorted(ref, tracking[0]))
    return ref, dco, max(first - 1, 0)


def decoded_setpoint(time, wave, vdd, ref, dco, step):
    """The delay from the last DCO rising edge at which this TDC decodes the setpoint, from
    every reference edge of the run that finds a rising edge in the line."""
    delays, positions = [], []
    for edge in ref:
        before = dco[dco < edge]
        read = edge + WORD_READ
        if before.size == 0 or read > time[-1]:
            continue
        bits = np.array([int(np.interp(read, time, wave[f"q{k}"]) > vdd / 2) for k in range(32)])
        rises = [j for j, sense in tdc_fit.transitions(tdc_fit.normalise(bits)) if sense == "rise"]
        if rises:
            delays.append(edge - before[-1])
            positions.append(rises[0])
    return measure.decoded_setpoint(delays, positions, step, SETPOINT_TAPS)


def main():
    began = clock.monotonic()
    corner = spice.corner_from_env()
    folder = corner.folder
    codes = codes_near(corner, FCW * top.FREF, folder / "dco")
    edges, starts, _ = tdc_runs.line_edges(corner, folder / "tdc")
    (step_s, _), _ = tdc_fit.line_figures(edges)
    period = 1 / (FCW * top.FREF)
    start = top.Start(fcw=FCW, **top.preset_from_codes(codes),
                      gain_seed=round(codes["fine_hz"] / top.FREF * 2**18),
                      period_seed=round(period / step_s * 256),
                      ratio_seed=round(codes["medium_hz"] / codes["fine_hz"] * 256),
                      duty_seed=top.duty_seed(codes["duty"]), preset_wait=PRESET_WAIT)

    # the run ends once the last judged edge's word has been read
    tstop = start.reference_delay + (FIRST_EDGE + TRACK_CYCLES - 1) / top.FREF + TAIL
    looped = clock.monotonic()
    spice.run(write_deck(corner, start, tstop), folder / "loop", "loop")
    loop_s = clock.monotonic() - looped
    text = (folder / "loop" / "loop.log").read_text()
    values = spice.measures(text, ["natural", "shift", "first_edge"])
    time, wave = waves(folder / "loop", tstop)
    ref, dco, first = tracking_edges(time, wave, corner.vdd)
    if abs(ref[first] - values["first_edge"]) > 0.5e-9:
        raise measure.MeasurementError(
            f"the loop began tracking at {ref[first]:.4g} s, not at the stepped edge {values['first_edge']:.4g} s")
    setpoint, samples = decoded_setpoint(time, wave, corner.vdd, ref, dco, step_s)

    # The loop subtracts the dither from each reading, so the phase error is taken at the saff
    # clock's edge with every level at zero, from its input edge and its delay before the dither ran.
    frefi = measure.crossings(time, wave["xa.frefi"], corner.vdd / 2, "rise")
    held_ref, delays = dither_fit.undithered_edges(frefi, ref, first, DITHER_REACH, DITHER_STILL)
    levels = dither_fit.levels_at(time, [wave[p] for p in DITHER_PINS], ref, corner.vdd / 2)
    errors = measure.phase_errors(held_ref[first:], dco, setpoint)
    if errors.size < TRACK_CYCLES:
        raise measure.MeasurementError(f"only {errors.size} tracking edges")
    errors = errors[:TRACK_CYCLES]
    reads, register = measure.held_counts(time, wave["ckr"], [wave[p] for p in COUNT_PINS], corner.vdd)
    counts = measure.cycle_counts(held_ref[first:first + TRACK_CYCLES], reads, register)
    held = measure.held_error(errors, HELD, step_s)
    count_errors = measure.count_advance_errors(counts, FCW, TRACK_CYCLES - HELD)
    steps = spice.measures(text.replace("Transient timepoints", "tranpoints"), ["tranpoints"])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # the model from the same start: codes, seeds, alignment edge and reference step. The bench
    # measures no retimer decision, so the model counts at the level-0 SAFF clock edge; on the
    # recorded fits the phase step was the same at the tdc bench's decision.
    tracked = (time > ref[first]) & (time < ref[first + TRACK_CYCLES - 1])
    duty = dco_fit.duty_cycle(time[tracked], wave["xa.ckv_b"][tracked], corner.vdd / 2, skip=1,
                              count=FCW * (TRACK_CYCLES - 2))
    model = Model(local_fit(codes["coarse"], codes["medium"], codes["fine"], codes["above"], codes["below"],
                            codes["medium_hz"], duty, corner.temp),
                  TdcFit.from_tap_times(edges, starts), retimer=SAFF_EDGE_DECISION)
    modelled = phase_step(model, FCW, corner.temp, (start.coarse, start.medium, start.fine),
                          start.fine + start.fraction / 256,
                          (start.period_seed / 256, start.gain_seed / 2**18, start.ratio_seed / 256),
                          errors[0], TRACK_CYCLES, reference_step_s=values["shift"])[:TRACK_CYCLES]
    agreement = measure.agreement_pct(errors, modelled)

    judged = slice(first, first + TRACK_CYCLES)
    dithered = np.flatnonzero(levels[judged].any(axis=1))
    if dithered.size == 0:
        raise measure.MeasurementError("the dither levels stayed at zero over the tracked cycles")
    sizes = dither_fit.loop_stage_sizes(delays[judged], levels[judged], step_s)

    np.savetxt(folder / "lock_errors.csv",
               np.column_stack([held_ref[first:first + errors.size], errors, modelled, counts]), delimiter=",",
               header="reference_edge_s,phase_error_s,model_phase_error_s,held_count", comments="")
    print(f"held_error_steps = {held:.4g}")
    print(f"initial_error_ps = {abs(errors[0]) * 1e12:.4g}")
    print(f"count_errors = {count_errors}")
    print(f"agreement_pct = {agreement:.4g}")
    print(f"model_held_error_steps = {measure.held_error(modelled, HELD, step_s):.4g}")
    print(f"duty_pct = {100 * duty:.4g}")
    print(f"dither_first_cycle = {dithered[0]}")
    print(f"dither_codes = {np.unique(levels[judged], axis=0).shape[0]}")
    print(f"dither_delay_span_ps = {np.ptp(delays[judged]) * 1e12:.4g}")
    for stage, size in enumerate(sizes):
        print(f"dither_stage{stage}_steps = {size:.3f}")
    print(f"natural_start_error_ps = {values['natural'] * 1e12:.4g}")
    print(f"reference_step_ps = {values['shift'] * 1e12:.4g}")
    print(f"step_ps = {step_s * 1e12:.4g}")
    print(f"setpoint_ps = {setpoint * 1e12:.4g}")
    print(f"setpoint_samples = {samples}")
    print(f"preset_coarse = {start.coarse}")
    print(f"preset_medium = {start.medium}")
    print(f"preset_fine = {start.fine + start.fraction / 256:.4f}")
    print(f"preset_duty_pct = {100 * codes['duty']:.4g}")
    print(f"fine_step_mhz = {codes['fine_hz'] / 1e6:.4g}")
    print(f"medium_step_mhz = {codes['medium_hz'] / 1e6:.4g}")
    print(f"search_runs = {codes['runs']}")
    print(f"sim_steps = {steps['tranpoints']:.0f}")
    print(f"loop_s = {loop_s:.0f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {clock.monotonic() - began:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, FitError, TdcError, ModelError) as exc:
        print(f"lock bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
