from pathlib import Path

import numpy as np

from ostrel import dither_fit, spice, tdc_runs
from ostrel.measure import MeasurementError
from ostrel.tdc_fit import worst_edge

PS = 1e-12
REFERENCE_HZ = 250e6
PERIOD = 1000 * PS
START = 500 * PS
MAX_STEP = 2 * PS
BITS = [f"d{k}" for k in range(3 * dither_fit.STAGES)]
NODES = ["frefi", "fref_dly", "gaten", "fref_tdc"]


def bit_source(name, values, vdd):
    # a kit inverter behind a source and 1 kohm stands in for the logic's flop; the source is
    # the complement of the wanted level, and each change lands in the middle of the low phase
    level = (1 - values[0]) * vdd
    points = [f"0 {level:.4g}"]
    for cycle in range(1, len(values)):
        if values[cycle] == values[cycle - 1]:
            continue
        when = (START + cycle * PERIOD - PERIOD / 4) / PS
        new = (1 - values[cycle]) * vdd
        points += [f"{when - 10:.1f}p {level:.4g}", f"{when + 10:.1f}p {new:.4g}"]
        level = new
    return [
        f"V{name} {name}_src 0 pwl({' '.join(points)})",
        f"R{name} {name}_src {name}_in 1k",
        f"N{name}p {name} {name}_in vdd vdd pmos_lvt l=20n nfin=2",
        f"N{name}n {name} {name}_in vss vss nmos_lvt l=20n nfin=2",
        f"C{name} {name} vss {{cwire}}",
    ]


def deck(corner, cycles=None):
    cycles = dither_fit.sequence() if cycles is None else cycles
    stop = START + (len(cycles) - 1) * PERIOD + PERIOD / 2
    lines = [f"* saff clock dither levels at {corner.temp:g} C"] + corner.header_lines()
    lines += [
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vdither vdd_dither 0 {vdd}",
        f"Vfref fref_src 0 pulse(0 {{vdd}} {START / PS - 10:.0f}p 20p 20p {PERIOD / PS / 2 - 20:.0f}p "
        f"{PERIOD / PS:.0f}p)",
        "Rfref fref_src fref 300",

        # refbuf input stage and the retimer branch's nand on frefi
        "Nip0 frefn fref vdd vdd pmos_lvt l=20n nfin=2",
        "Nin0 frefn fref vss vss nmos_lvt l=20n nfin=2",
        "Nip1 frefi frefn vdd vdd pmos_lvt l=20n nfin=6",
        "Nin1 frefi frefn vss vss nmos_lvt l=20n nfin=6",
        "Nbp1 bufn frefi vdd vdd pmos_lvt l=20n nfin=1",
        "Nbp2 bufn vdd vdd vdd pmos_lvt l=20n nfin=1",
        "Nbn1 bufn frefi bmid vss nmos_lvt l=20n nfin=1",
        "Nbn2 bmid vdd vss vss nmos_lvt l=20n nfin=1",
        "Nfp fref_b bufn vdd vdd pmos_lvt l=20n nfin=2",
        "Nfn fref_b bufn vss vss nmos_lvt l=20n nfin=2",

        "Xdither vdd_dither vss frefi fref_dly " + " ".join(BITS) + " saff_dither",

        # refbuf tdc clock gate with the enable asserted, and its clock driver
        "Ngp1 gaten fref_dly vdd vdd pmos_lvt l=20n nfin=8",
        "Ngp2 gaten vdd vdd vdd pmos_lvt l=20n nfin=8",
        "Ngn1 gaten fref_dly gmid vss nmos_lvt l=20n nfin=12",
        "Ngn2 gmid vdd vss vss nmos_lvt l=20n nfin=12",
        "Ntp fref_tdc gaten vdd vdd pmos_lvt l=20n nfin=32",
        "Ntn fref_tdc gaten vss vss nmos_lvt l=20n nfin=32",
    ] + tdc_runs.SAFF_CLOCK_LOAD
    for k, name in enumerate(BITS):
        values = [dither_fit.code_bits(levels)[k] for levels in cycles]
        lines += bit_source(name, values, corner.vdd)
    lines += [f"C{net} {net} vss {{cwire}}" for net in
              ["fref", "frefn", "frefi", "bufn", "bmid", "fref_b", "fref_dly", "gaten", "gmid", "fref_tdc"]]
    vectors = " ".join(f"v({n})" for n in NODES) + " i(Vdither)"
    lines += [".options method=trap klu", f".save {vectors}", f".tran 0.5p {stop / PS:.0f}p 0 {MAX_STEP / PS:g}p"]
    lines.append(spice.control("run", f"wrdata dither.dat {vectors}"))
    return "\n".join(lines) + "\n.end\n", stop


def measure_levels(corner, folder):
    """Delay of every cycle of the sequence from frefi to the block's output, the worst edges
    at the output and at the saff clock, and the block's mean power over the sequence."""
    cycles = dither_fit.sequence()
    text, stop = deck(corner, cycles)
    spice.run(text, folder, "dither")
    time, waves = spice.read_wrdata(Path(folder) / "dither.dat", NODES + ["current"])
    spice.check_span(time, stop)
    middle = corner.vdd / 2
    delays = dither_fit.edge_delays(time, waves["frefi"], waves["fref_dly"], middle, len(cycles))
    low, high = 0.2 * corner.vdd, 0.8 * corner.vdd
    window = (START + 0.75 * PERIOD, START + (len(cycles) - 1.25) * PERIOD)
    power = dither_fit.mean_power(time, -waves["current"], corner.vdd, *window)
    return dict(delays=delays, cycles=cycles,
                edge=worst_edge(time, waves["fref_dly"], low, high),
                input_edge=worst_edge(time, waves["frefi"], low, high),
                clock_edge=worst_edge(time, waves["fref_tdc"], low, high),
                power=power)


def measure_level_delays(corner, folder, cycles=None):
    """Delay of each level of each stage after its level 0, in s, the other stages at mid, from the
    bench's deck on the shortest sequence that reads every level."""
    cycles = dither_fit.level_sequence() if cycles is None else cycles
    text, stop = deck(corner, cycles)
    spice.run(text, folder, "dither")
    time, waves = spice.read_wrdata(Path(folder) / "dither.dat", NODES + ["current"])
    spice.check_span(time, stop)
    delays = dither_fit.edge_delays(time, waves["frefi"], waves["fref_dly"], corner.vdd / 2, len(cycles))
    return dither_fit.level_delays(delays, cycles)


def measure_step(corner, folder):
    edges, _, _ = tdc_runs.line_edges(corner, folder)
    return dither_fit.mean_step(edges)


def temperature_figures(levels, step):
    """Stage figures, delays at all levels 0, mid and 7, and the spread of the mid repeats."""
    delays = np.asarray(levels["delays"])
    if delays.size != len(dither_fit.sequence()):
        raise MeasurementError(f"{delays.size} delays for {len(dither_fit.sequence())} cycles")
    stages = [dither_fit.stage_figures(delays[dither_fit.stage_cycles(s)], step)
              for s in range(dither_fit.STAGES)]
    mid = delays[dither_fit.mid_cycles()]
    cycles = dither_fit.sequence()
    lowest = delays[cycles.index((0,) * dither_fit.STAGES)]
    highest = delays[cycles.index((dither_fit.LEVELS - 1,) * dither_fit.STAGES)]
    return dict(stages=stages, step=step, delay_mid=float(mid.mean()), delay_min=float(lowest),
                delay_max=float(highest), repeat=float(mid.max() - mid.min()))
