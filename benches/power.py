import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ostrel import dither_fit, measure, spice, top  # noqa: E402
from ostrel.blocks import codes_near  # noqa: E402

FCW = 20
ACTIVE_START = 4e-9
# whole reference cycles, over which the supply current repeats
ACTIVE_CYCLES = 4
MAX_STEP = 2e-12
STANDBY_AT = ACTIVE_START + ACTIVE_CYCLES / top.FREF + 0.2e-9
STANDBY_SETTLE = 3e-9
STANDBY_SPAN = 4e-9
TSTOP = STANDBY_AT + 1e-9 + STANDBY_SETTLE + STANDBY_SPAN + 0.2e-9
SUPPLIES = ["refbuf", "saff_dither", "dco", "clkbuf", "tdc", "counter", "retimer"]
# the dither's mid level on every stage, near the mean of the logic's levels in lock
DITHER_LEVELS = (4, 4, 4)


def bank_levels(codes):
    """Pin levels in the capacitance sense for codes counted in connected units."""
    levels = {}
    for i in range(5):
        levels[f"coarse{i}"] = (codes["coarse"] >> i) & 1
    for i in range(63):
        levels[f"medium{i}"] = int(i < codes["medium"])
    for i in range(32):
        levels[f"fine{i}"] = int(i < codes["fine"])
    return levels


def control_source(name, value_before, value_after, at):
    levels = ["0", "{vdd}"]
    before, after = levels[value_before], levels[value_after]
    return (f"v{name} {name}_drv vss pwl(0 {before} {at:.4e} {before} {at + top.EDGE:.4e} {after})\n"
            f"r{name} {name}_drv {name} {top.LOGIC_DRIVE_OHM}")


def deck(corner, codes):
    bits = bank_levels(codes)
    pins = " ".join(bits)
    lines = [f"* ostrel power, {corner.name}", *corner.header_lines(), *spice.hierarchy("tdc"),
             "vvss vss 0 0"]
    for supply in SUPPLIES:
        lines.append(f"vdd_{supply} vdd_{supply} vss {{vdd}}")
    lines.append(top.reference_source("ref", "fref", 1e-9))
    # standby: bypass first, then the ring and the tdc clocks stop
    lines.append(control_source("bypass", 0, 1, STANDBY_AT))
    lines.append(control_source("en", 1, 0, STANDBY_AT + 1e-9))
    lines.append(control_source("ref_en", 1, 0, STANDBY_AT + 1e-9))
    dither = {f"dither{k}": bit for k, bit in enumerate(dither_fit.code_bits(DITHER_LEVELS))}
    for name, level in {**bits, **dither}.items():
        lines.append(f"v{name} {name}_drv vss {'{vdd}' if level else 0}")
        lines.append(f"r{name} {name}_drv {name} {top.LOGIC_DRIVE_OHM}")
    q = " ".join(f"q{k}" for k in range(32))
    count = " ".join(f"count{i}" for i in range(5))
    lines += [
        "xrefbuf vdd_refbuf vss fref ref_en fref_b fref_tdc frefi fref_dly refbuf",
        f"xdither vdd_saff_dither vss frefi fref_dly {' '.join(dither)} saff_dither",
        f"xdco vdd_dco vss en {pins} ckv_a ckv_b ckv_c dco",
        "xclkbuf vdd_clkbuf vss ckv_a clk_out clkbuf",
        f"xtdc vdd_tdc vss ckv_b fref_tdc {q} tdc",
        "xretimer vdd_retimer vss fref_b ckv_c en bypass ckr retimer",
        f"xcounter vdd_counter vss ckv_c ckr {count} counter",
        f"cclock_tree clk_out vss {{{top.CLOCK_TREE_LOAD}*cscale}}",
        f"clogic_clock ckr vss {{{top.LOGIC_CLOCK_LOAD}*cscale}}",
    ]
    lines += top.logic_inputs(q.split() + count.split())
    lines += [f"cw_{net} {net} vss {{cwire}}" for net in ["ckv_a", "ckv_b", "ckv_c", "fref_b", "fref_tdc", "fref_dly"]]
    # the ring starts from a running state
    lines.append(f".ic v(xdco.a)=0 v(xdco.b)={corner.vdd} v(xdco.c)={corner.vdd / 2}")
    probes = " ".join(f"i(vdd_{s})" for s in SUPPLIES)
    lines += [".options method=trap klu rshunt=1e9", f".tran 1p {TSTOP:.4e} 0 {MAX_STEP:.3g} uic",
              spice.control("run", "rusage time", f"wrdata power.txt v(ckv_b) v(ckr) {probes}"), ".end", ""]
    return "\n".join(lines)


def mean_power(time, current, vdd, start, stop):
    if not (time[0] <= start < stop <= time[-1]):
        raise measure.MeasurementError(f"window {start:.3g} to {stop:.3g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise measure.MeasurementError("too few points in the power window")
    # supply currents flow into the source's positive pin, so power drawn is -v*i
    return -vdd * np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def main():
    corner = spice.corner_from_env()
    folder = corner.folder
    found = codes_near(corner, FCW * top.FREF, folder / "dco")
    # of the two fine codes around 5 GHz, the nearer
    codes = dict(coarse=found["coarse"], medium=found["medium"],
                 fine=found["fine"] + int(found["fraction"] > 0.5))
    spice.run(deck(corner, codes), folder / "power", "power")
    names = ["ckv_b", "ckr"] + [f"i_{s}" for s in SUPPLIES]
    time, wave = spice.read_wrdata(folder / "power" / "power.txt", names)
    spice.check_span(time, TSTOP)

    active_stop = ACTIVE_START + ACTIVE_CYCLES / top.FREF
    frequency = measure.frequency(time[time < active_stop], wave["ckv_b"][time < active_stop], corner.vdd / 2)
    standby_start = STANDBY_AT + 1e-9 + STANDBY_SETTLE
    active = {s: mean_power(time, wave[f"i_{s}"], corner.vdd, ACTIVE_START, active_stop) for s in SUPPLIES}
    standby = {s: mean_power(time, wave[f"i_{s}"], corner.vdd, standby_start, standby_start + STANDBY_SPAN)
               for s in SUPPLIES}
    ckr_edges = measure.crossings(time, wave["ckr"], corner.vdd / 2, "rise")
    ckr_in_standby = int(np.sum(ckr_edges > standby_start))

    print(f"active_mw = {sum(active.values()) * 1e3:.4g}")
    print(f"standby_uw = {sum(standby.values()) * 1e6:.4g}")
    for supply in SUPPLIES:
        print(f"{supply}_mw = {active[supply] * 1e3:.4g}")
    print(f"frequency_ghz = {frequency / 1e9:.4f}")
    print(f"standby_ckr_edges = {ckr_in_standby}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as exc:
        print(f"power bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
