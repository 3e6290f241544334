import math
import sys
from pathlib import Path

import numpy as np

from ostrel import retimer_fit, spice, tdc_fit
from ostrel.measure import MeasurementError, crossings

PS = 1e-12
TAPS = [f"tap{k}" for k in range(tdc_fit.TAPS)]
BITS = [f"q{k}" for k in range(tdc_fit.SAFFS)]
DITHER_PINS = [f"dither{k}" for k in range(9)]

CKV_PERIOD = 200 * PS
LINE_RISE = 200 * PS
# each edge has 1 ns to cross the line and its two input stages, room for about twice the 15 ps step limit
LINE_HIGH = 1000 * PS
LINE_STOP = LINE_RISE + 2 * LINE_HIGH
SWEEP_START = 500 * PS
SWEEP_FRACTION = 0.8
SWEEP_MAX_STEP = 2.5 * PS

FREF = 250e6
# the loop holds the ckv_b rising edge's arrival at this tap on the reference edge
SETPOINT_TAP = 4
RETIMER_FCW = (20, 16)
RETIMER_START = 400 * PS
RETIMER_PERIODS = 3
RETIMER_DELTA = 2 * PS
RETIMER_SLACK = 4 * PS
RETIMER_MOVES = 3
RETIMER_GUESS = (-12 * PS, 12 * PS)
# dither level of every stage in the retimer runs, level 0 first; a window at another level is
# placed from level 0's decision, 1 to 2 ps off at times, so it is wider
RETIMER_LEVELS = (0, 7)
RETIMER_LEVEL_WIDTH = 8 * PS
RETIMER_SPREAD = 1 * PS


# the 32 saff clock inputs as their gate fins: a 4-fin tail and four 1-fin precharge devices each
SAFF_CLOCK_LOAD = [
    "Nckn vss fref_tdc vss vss nmos_lvt l=20n nfin=128",
    "Nckp vdd fref_tdc vdd vdd pmos_lvt l=20n nfin=128",
]


def driver(name, node, source):
    # a kit inverter behind a pulse source and 300 ohm, standing in for the dco node buffer
    return [
        f"V{name} {name}_src 0 {source}",
        f"R{name} {name}_src {name}_in 300",
        f"N{name}p {node} {name}_in vdd vdd pmos_lvt l=20n nfin=3",
        f"N{name}n {node} {name}_in vss vss nmos_lvt l=20n nfin=3",
        f"C{name}in {name}_in vss {{cwire}}",
    ]


def level(name, node, value):
    return [f"V{name} {name}_src 0 {value}", f"R{name} {name}_src {node} 1k"]


def dither_bits(dither_level):
    """Level bits d0 to d8 with every stage at the given level, the lsb first within a stage."""
    if isinstance(dither_level, bool) or dither_level not in range(8):
        raise MeasurementError(f"a dither stage has levels 0 to 7, not {dither_level!r}")
    return [(dither_level >> (k % 3)) & 1 for k in range(9)]


def tdc_instance(dither_level=0):
    lines = [
        "Xtdc vdd vss ckv_b fref_tdc " + " ".join(BITS) + " tdc",
        "Xref vdd vss fref ref_en fref_b fref_tdc frefi fref_dly refbuf",
        "Xdither vdd vss frefi fref_dly " + " ".join(DITHER_PINS) + " saff_dither",
    ]
    # level zero is where the logic holds the dither outside tracking
    for pin, bit in zip(DITHER_PINS, dither_bits(dither_level)):
        lines += level(pin, pin, "{vdd}" if bit else 0)
    nets = ["ckv_b", "fref", "ref_en", "fref_b", "fref_tdc", "fref_dly"] + BITS
    return lines + [f"C{net} {net} vss {{cwire}}" for net in nets]


def header(corner, title):
    return [title] + corner.header_lines() + spice.hierarchy("tdc") + [
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
    ]


def nodeset():
    # both decks start with ckv_b low; the operating point at the slow corner and 0 C needs
    # this hint on the taps and a 1 Tohm shunt on every node (rshunt) to converge
    values = [f"v(xtdc.{tap})={{vdd}}" if k % 2 else f"v(xtdc.{tap})=0" for k, tap in enumerate(TAPS)]
    return ".nodeset v(ckv_b)=0 v(xtdc.xline.in)={vdd} " + " ".join(values)


def line_deck(corner, high=LINE_HIGH):
    # ckv_b falls, then rises once the line has settled; fref runs but ref_en holds the saff
    # clocks low, the state in which a sampled edge travels the line
    tap_nodes = " ".join(f"v(xtdc.{tap})" for tap in TAPS)
    source_fall = LINE_RISE
    source_rise = LINE_RISE + high
    lines = header(corner, "* tdc line step and range")
    lines += driver("ckv", "ckv_b", f"pwl(0 {{vdd}} {source_fall / PS - 9:.0f}p {{vdd}} "
                                    f"{source_fall / PS + 9:.0f}p 0 {source_rise / PS - 9:.0f}p 0 "
                                    f"{source_rise / PS + 9:.0f}p {{vdd}})")
    lines += [
        "Vfref fref_src 0 pulse(0 {vdd} 300p 20p 20p 1980p 4000p)",
        "Rfref fref_src fref 300",
    ]
    lines += level("ref_en", "ref_en", 0)
    lines += tdc_instance()
    lines += [nodeset(), ".options method=trap klu rshunt=1e12", f".save v(ckv_b) v(fref_tdc) {tap_nodes}",
              f".tran 0.5p {(source_rise + high) / PS:.0f}p 0 1p"]
    lines.append(spice.control("run", f"wrdata line.dat v(ckv_b) v(fref_tdc) {tap_nodes}"))
    return "\n".join(lines) + ".end\n"


def sweep_deck(corner, delta, cycles, max_step=SWEEP_MAX_STEP):
    # ckv_b runs at 5 GHz; the reference period is one ckv_b period plus delta, so its edge
    # walks across the ckv_b period by delta each cycle
    period = CKV_PERIOD + delta
    stop = SWEEP_START + cycles * period
    nodes = " ".join(["v(ckv_b)", "v(fref_b)", "v(fref_tdc)"] + [f"v(xtdc.{tap})" for tap in TAPS]
                     + [f"v({bit})" for bit in BITS] + ["v(ckv_c)", "v(ckr)"])
    lines = header(corner, "* tdc decode sweep")
    lines += driver("ckv", "ckv_b", f"pulse({{vdd}} 0 20p 18p 18p {CKV_PERIOD / PS / 2 - 18:.3f}p "
                                    f"{CKV_PERIOD / PS:.3f}p)")
    lines += driver("ckc", "ckv_c", f"pulse({{vdd}} 0 20p 18p 18p {CKV_PERIOD / PS / 2 - 18:.3f}p "
                                    f"{CKV_PERIOD / PS:.3f}p)")
    lines += [
        f"Vfref fref_src 0 pulse(0 {{vdd}} {SWEEP_START / PS:.3f}p 20p 20p "
        f"{period / PS / 2 - 20:.3f}p {period / PS:.3f}p)",
        "Rfref fref_src fref 300",
    ]
    lines += level("ref_en", "ref_en", "{vdd}")
    lines += level("en", "en", "{vdd}")
    lines += level("bypass", "bypass", 0)
    lines += tdc_instance()
    lines += [
        "Xret vdd vss fref_b ckv_c en bypass ckr retimer",
        "Cckv_c ckv_c vss {cwire}",
        "Cen en vss {cwire}",
        "Cbypass bypass vss {cwire}",
        "Cckr ckr vss {cwire}",
        nodeset(),
        ".options method=trap klu rshunt=1e12",
        f".save {nodes}",
        f".tran 0.5p {stop / PS:.3f}p 0 {max_step / PS:.3g}p",
    ]
    lines.append(spice.control("run", f"wrdata sweep.dat {nodes}"))
    return "\n".join(lines) + ".end\n", stop


def line_edges(corner, folder, high=LINE_HIGH):
    """Tap crossing times of one ckv_b edge of each sense, that edge's ckv_b crossing, and the
    highest level fref_tdc reached while gated. Each edge has high to cross."""
    spice.run(line_deck(corner, high), folder, "line")
    names = ["ckv_b", "fref_tdc"] + TAPS
    time, waves = spice.read_wrdata(Path(folder) / "line.dat", names)
    spice.check_span(time, LINE_RISE + 2 * high)
    middle = corner.vdd / 2
    edges, starts = {}, {}
    for sense in tdc_fit.SENSES:
        start = crossings(time, waves["ckv_b"], middle, sense)
        if start.size != 1:
            raise MeasurementError(f"ckv_b has {start.size} {sense} edges, not one")
        starts[sense] = start[0]
        edges[sense] = tdc_fit.tap_edge_times(time, [waves[t] for t in TAPS], start[0], sense, middle)
    return edges, starts, waves["fref_tdc"].max()


def measure_line(corner, folder):
    edges, _, gated = line_edges(corner, folder)
    step, span = tdc_fit.line_figures(edges)
    return step, span, gated


def measure_sweep(corner, folder, step, max_step=SWEEP_MAX_STEP):
    delta = round(SWEEP_FRACTION * step / PS, 1) * PS
    cycles = math.ceil(CKV_PERIOD / delta) + 1
    deck, stop = sweep_deck(corner, delta, cycles, max_step)
    spice.run(deck, folder, "sweep")
    names = ["ckv_b", "fref_b", "fref_tdc"] + TAPS + BITS + ["ckv_c", "ckr"]
    time, waves = spice.read_wrdata(Path(folder) / "sweep.dat", names)
    spice.check_span(time, stop)
    middle = corner.vdd / 2
    taps = [waves[t] for t in TAPS]

    samples = crossings(time, waves["fref_tdc"], middle, "rise")
    if samples.size < cycles:
        raise MeasurementError(f"{samples.size} saff clock edges for {cycles} sweep points")
    samples = samples[:cycles]

    ckv_edges = []
    for sense in tdc_fit.SENSES:
        for start in crossings(time, waves["ckv_b"], middle, sense):
            if start < samples[-1]:
                times = tdc_fit.tap_edge_times(time, taps, start, sense, middle, complete=False)
                ckv_edges.append((sense, times))

    # each word is read 30 ps before the next clock edge, while the sr latches hold it
    words = []
    expected = []
    for sample in samples:
        read = sample + CKV_PERIOD + delta - 30 * PS
        words.append(np.array([int(np.interp(read, time, waves[b]) > middle) for b in BITS]))
        expected.append([(tdc_fit.edge_position(times, sample), sense)
                         for sense, times in ckv_edges if times[0] < sample + CKV_PERIOD])
    errors, bubbles, offset = tdc_fit.decode_sweep(words, expected)

    resolve = tdc_fit.worst_resolve(time, waves["fref_tdc"], [waves[b] for b in BITS], middle)
    skew = tdc_fit.worst_skew(time, waves["fref_b"], waves["fref_tdc"], middle)
    edge = tdc_fit.worst_edge(time, waves["fref_tdc"], 0.2 * corner.vdd, 0.8 * corner.vdd)

    # source-to-node delays and a coarse retimer setup, which place the retimer runs
    sources = SWEEP_START + (CKV_PERIOD + delta) * np.arange(cycles)
    falls = crossings(time, waves["ckv_c"], middle, "fall")
    nominal = 20 * PS + CKV_PERIOD / 2
    turns = np.round((falls - nominal) / CKV_PERIOD)
    placing = dict(reference=float(np.median(samples - sources)),
                   fall=float(np.median(falls - nominal - turns * CKV_PERIOD)))
    try:
        placing["setup"] = retimer_fit.sweep_bracket(samples, crossings(time, waves["ckr"], middle, "fall"), falls,
                                                     CKV_PERIOD, delta)
    except MeasurementError as error:
        # the sweep may end before its one ckr fall; the retimer runs then start from a wide window
        print(f"tdc bench: no coarse retimer setup from the sweep ({error}), a wide window is taken",
              file=sys.stderr)
        placing["setup"] = RETIMER_GUESS
    return dict(points=cycles, delta=delta, decode_errors=errors, bubbles=bubbles, aperture=offset * step,
                resolve=resolve, skew=skew, edge=edge, words=words, samples=samples, ckv_edges=ckv_edges,
                placing=placing)


def retimer_sources(period, first, delta, points):
    """Start of each rising edge of the reference source in a retimer run."""
    return first + (RETIMER_PERIODS * period + delta) * np.arange(points)


def retimer_deck(corner, tag, period, first, delta, points, dither_level=0, line=True):
    """Retimer, tdc and refbuf with ckv_b and ckv_c at the lock period. The reference repeats
    every three periods plus delta and stays high for one and a half, so that each edge has a
    clean ckr pulse and leads its ckv_c fall by delta less than the edge before.

    Without the line the tdc is left out and its SAFF clock inputs stand as gate fins on
    fref_tdc, which is all that the retimer's decision against the SAFF clock edge needs."""
    repeat = RETIMER_PERIODS * period + delta
    stop = first + (points - 1) * repeat + 2.5 * period
    taps = [f"v(xtdc.{tap})" for tap in TAPS] if line else []
    nodes = " ".join(["v(ckv_b)", "v(ckv_c)", "v(fref_tdc)", "v(ckr)"] + taps)
    lines = header(corner, f"* retimer decision at {1 / period / 1e9:.3g} GHz, dither level {dither_level}")
    for name, node in (("ckv", "ckv_b"), ("ckc", "ckv_c")):
        lines += driver(name, node, f"pulse({{vdd}} 0 20p 18p 18p {period / PS / 2 - 18:.3f}p {period / PS:.3f}p)")
    lines += [
        f"Vfref fref_src 0 pulse(0 {{vdd}} {first / PS:.3f}p 20p 20p {1.5 * period / PS - 20:.3f}p "
        f"{repeat / PS:.3f}p)",
        "Rfref fref_src fref 300",
    ]
    lines += level("ref_en", "ref_en", "{vdd}")
    lines += level("en", "en", "{vdd}")
    # bypass high until the ring runs, as in reset, so that the select latch starts retimed
    lines += level("bypass", "bypass", "pwl(0 {vdd} 200p {vdd} 220p 0)")
    instance = tdc_instance(dither_level)
    if not line:
        unused = ("Xtdc ",) + tuple(f"C{bit} " for bit in BITS)
        instance = [entry for entry in instance if not entry.startswith(unused)] + SAFF_CLOCK_LOAD
    lines += instance
    lines += [
        "Xret vdd vss fref_b ckv_c en bypass ckr retimer",
        # the counter's clock input, its only load on ckv_c
        "Ncnt_p cnt_ckn ckv_c vdd vdd pmos_lvt l=20n nfin=2",
        "Ncnt_n cnt_ckn ckv_c vss vss nmos_lvt l=20n nfin=2",
        "Ccnt_ckn cnt_ckn vss {cwire}",
        "Cckv_c ckv_c vss {cwire}",
        "Cen en vss {cwire}",
        "Cbypass bypass vss {cwire}",
        "Cckr ckr vss {5f*cscale}",
    ]
    if line:
        lines.append(nodeset())
    lines += [".options method=trap klu rshunt=1e12", f".save {nodes}",
              f".tran 0.5p {stop / PS:.3f}p 0 {SWEEP_MAX_STEP / PS:.3g}p"]
    lines.append(spice.control("run", f"wrdata {tag}.dat {nodes}"))
    return "\n".join(lines) + ".end\n", stop


def retimer_first_edge(period, placing, lead):
    """Source time of a reference edge that precedes a ckv_c fall by the given advance at fref_tdc, at least
    RETIMER_START into the run."""
    fall = 20 * PS + period / 2 + placing["fall"]
    offset = placing["reference"] + lead
    turns = math.ceil((RETIMER_START + offset - fall) / period)
    return fall + turns * period - offset


def measure_retimer(corner, folder, fcw, placing, centre, points, delta, dither_level=0, line=True):
    """Retimer decision and lock phase at fcw times the reference, every dither stage at one
    level, from a window of leads around centre. The window is placed from the level-0 delay of
    fref_tdc, so at another level it sits where a decision that does not follow the dither lies.
    Without the line the run gives the decision alone."""
    period = 1 / (fcw * FREF)
    first = retimer_first_edge(period, placing, centre + (points - 1) * delta / 2)
    tag = f"retimer{fcw}_level{dither_level}"
    deck, stop = retimer_deck(corner, tag, period, first, delta, points, dither_level, line)
    spice.run(deck, folder, tag)
    names = ["ckv_b", "ckv_c", "fref_tdc", "ckr"] + (TAPS if line else [])
    time, waves = spice.read_wrdata(Path(folder) / f"{tag}.dat", names)
    spice.check_span(time, stop)
    sources = retimer_sources(period, first, delta, points)
    if not line:
        return retimer_fit.decision_figures(time, waves, corner.vdd / 2, period, points, 1.5 * delta, sources,
                                            RETIMER_SPREAD)
    return retimer_fit.lock_figures(time, waves, corner.vdd / 2, period, points, 1.5 * delta, SETPOINT_TAP,
                                    sources, RETIMER_SPREAD)


def find_decision(corner, folder, fcw, dither_level, placing, centre, width, level0=None, line=True):
    """One retimer run whose window crosses the decision. A window that misses moves towards it,
    at most RETIMER_MOVES times, by its span less one point. Away from level 0, once a step
    towards a decision that follows the dither has missed again, the window jumps to where that
    decision lies, the measured dither shift from the first window."""
    points = math.ceil(width / RETIMER_DELTA - 1e-6) + 1
    # Each run measures its leads at fref_tdc, whose delay moves by a fraction of a ps from run
    # to run, so windows that only touch can leave the decision between them.
    span = (points - 2) * RETIMER_DELTA
    start, last = centre, 0.0
    for _ in range(RETIMER_MOVES + 1):
        try:
            return measure_retimer(corner, folder, fcw, placing, centre, points, RETIMER_DELTA, dither_level, line)
        except retimer_fit.OutsideWindow as outside:
            caught = np.median(outside.leads) < centre + 0.5 / (fcw * FREF)
            move = -span if caught else span
            if level0 is not None and outside.delay is not None and move == last:
                shift = outside.delay - level0["delay"]
                if shift * move > 0 and abs(start + shift - centre) > span:
                    move = start + shift - centre
            centre += move
            last = move
    raise MeasurementError(f"no window within {RETIMER_MOVES} moves crossed the retimer's decision "
                           f"at fcw {fcw} and dither level {dither_level}")


def measure_retimer_margins(corner, folder, placing):
    """Margins at FCW 20 and 16, each at dither levels 0 and 7. The first window lies around the
    sweep's coarse setup, and every later one around a level-0 setup already found."""
    # the sweep's reference, half a period high at the ckv rate, puts the coarse bracket 1 to 4 ps
    # below the setup that the windows find, so the first window is centred on its upper end
    low, high = placing["setup"]
    centre, width = high, high - low + RETIMER_SLACK
    results = {}
    for fcw in RETIMER_FCW:
        runs = {}
        for dither_level in RETIMER_LEVELS:
            level0 = runs.get(RETIMER_LEVELS[0])
            if level0 is not None:
                centre, width = level0["setup"], RETIMER_LEVEL_WIDTH
            runs[dither_level] = find_decision(corner, folder, fcw, dither_level, placing, centre, width, level0)
        centre, width = runs[RETIMER_LEVELS[0]]["setup"], 2 * RETIMER_DELTA
        results[fcw] = {dither_level: dict(run, **retimer_fit.level_margin(run, runs[RETIMER_LEVELS[0]]))
                        for dither_level, run in runs.items()}
    return results

