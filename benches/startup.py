import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ostrel import measure, spice, top  # noqa: E402

# reset holds en low and bypass high; the logic then starts the ring and releases the bypass
EN_AT = 6.2e-9
RELEASE_AT = 10.2e-9
TSTOP = 14e-9
REFERENCE_DELAY = 1e-9
SETTLED = 0.5e-9
STARTS = [(flop, select) for flop in (0, 1) for select in (0, 1)]


def control(name, before, after, at):
    levels = ["0", "{vdd}"]
    return (f"v{name} {name}_drv vss pwl(0 {levels[before]} {at:.4e} {levels[before]} "
            f"{at + top.EDGE:.4e} {levels[after]})\nr{name} {name}_drv {name} {top.LOGIC_DRIVE_OHM}")


def deck(corner, flop, select):
    vdd = corner.vdd
    high, low = 0.9 * vdd, 0.1 * vdd
    banks = [f"{b}{i}" for b, n in top.BANKS.items() for i in range(n)]
    dither = [f"dither{i}" for i in range(top.DITHER_BITS)]
    taps = " ".join(f"tap{k}" for k in range(33))
    count = " ".join(f"count{i}" for i in range(5))
    lines = [f"* ostrel start-up from retimer {flop} and select {select}", *corner.header_lines(),
             "vvdd vdd vss {vdd}", "vvss vss 0 0",
             top.reference_source("ref", "fref", REFERENCE_DELAY),
             control("en", 0, 1, EN_AT), control("bypass", 1, 0, RELEASE_AT),
             control("ref_en", 0, 1, EN_AT)]
    # three coarse units connected, near 5 GHz at typical
    for name in banks:
        level = "{vdd}" if name in ("coarse0", "coarse1") else "0"
        lines += [f"v{name} {name}_drv vss {level}", f"r{name} {name}_drv {name} {top.LOGIC_DRIVE_OHM}"]
    # the logic holds the dither at level zero in reset
    for name in dither:
        lines += [f"v{name} {name}_drv vss 0", f"r{name} {name}_drv {name} {top.LOGIC_DRIVE_OHM}"]
    lines += [
        "xrefbuf vdd vss fref ref_en fref_b fref_tdc frefi fref_dly refbuf",
        f"xdither vdd vss frefi fref_dly {' '.join(dither)} saff_dither",
        f"xdco vdd vss en {' '.join(banks)} ckv_a ckv_b ckv_c dco",
        "xclkbuf vdd vss ckv_a clk_out clkbuf",
        f"xline vdd vss ckv_b {taps} tdc_line",
        "xret vdd vss fref_b ckv_c en bypass ckr retimer",
        f"xcounter vdd vss ckv_c ckr {count} counter",
        f"cclock_tree clk_out vss {{{top.CLOCK_TREE_LOAD}*cscale}}",
        f"clogic_clock ckr vss {{{top.LOGIC_CLOCK_LOAD}*cscale}}",
        f"csaff_clocks fref_tdc vss {{{32 * 0.1}f*cscale}}",
    ]
    lines += top.logic_inputs(count.split())
    lines += [f"cw_{net} {net} vss {{cwire}}" for net in ["ckv_a", "ckv_b", "ckv_c", "fref_b", "fref_tdc", "fref_dly"]]
    # power-up state of the retimer's flop and of its select latch
    rt, s1 = (high, low) if flop else (low, high)
    sel, selb = (high, low) if select else (low, high)
    lines.append(f".ic v(xret.rt)={rt:.3f} v(xret.s1)={s1:.3f} v(xret.sel)={sel:.3f} v(xret.selb)={selb:.3f}")
    lines += [".options method=trap klu rshunt=1e9", f".tran 1p {TSTOP:.4e} 0 2p uic",
              spice.control("run", "wrdata startup.txt v(fref_b) v(ckr) v(ckv_c)"), ".end", ""]
    return "\n".join(lines)


def edges_between(edges, start, stop):
    return int(np.sum((edges > start) & (edges < stop)))


def main():
    corner = spice.corner_from_env()
    least_reset, least_retimed, runt = None, None, 0
    for flop, select in STARTS:
        folder = corner.folder / f"start_{flop}{select}"
        spice.run(deck(corner, flop, select), folder, "startup")
        time, wave = spice.read_wrdata(folder / "startup.txt", ["fref_b", "ckr", "ckv_c"])
        spice.check_span(time, TSTOP)
        half = corner.vdd / 2
        rises = measure.crossings(time, wave["ckr"], half, "rise")
        falls = measure.crossings(time, wave["ckr"], half, "fall")
        # reference edges at 1 and 5 ns fall inside reset, the one at 13 ns after the release
        in_reset = edges_between(rises, SETTLED, EN_AT)
        retimed = edges_between(rises, RELEASE_AT + 1e-9, TSTOP)
        least_reset = in_reset if least_reset is None else min(least_reset, in_reset)
        least_retimed = retimed if least_retimed is None else min(least_retimed, retimed)
        # a pulse shorter than 100 ps in either level is a glitch, once the power-up state has settled
        events = np.sort(np.concatenate([rises, falls]))
        events = events[events > SETTLED]
        runt += int(np.sum(np.diff(events) < 100e-12))
        print(f"ckr_edges_reset_{flop}{select} = {in_reset}")
        print(f"ckr_edges_retimed_{flop}{select} = {retimed}")
    print(f"startup_reset_edges_min = {least_reset}")
    print(f"startup_retimed_edges_min = {least_retimed}")
    print(f"startup_glitches = {runt}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as exc:
        print(f"startup bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
