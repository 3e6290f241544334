import json
import math
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from ostrel.model.logic.package import PRESET_WAIT_DEFAULT

REFERENCE_PS = 4000
REFERENCE_MHZ = 1e6 / REFERENCE_PS
TAPS = 32
FIGURES = Path(__file__).resolve().parents[1] / "cases" / "corner_figures.json"

ST_RESET = 0
ST_PRESET_WAIT = 1
ST_ALIGN = 2
ST_TRACK = 3
ST_BAND_SEARCH = 4
ST_MEDIUM_SEARCH = 5
ST_ACQUIRE = 6
ST_FAILURE = 9

# loop gain defaults as applied to the alpha and rho ports
ALPHA = 6029
RHO = 1426
ALPHA_UI = ALPHA / 2**16
RHO_UI = RHO / 2**20


def preset_word(coarse, medium, fine):
    return (coarse << 11) | (medium << 5) | fine


def tdc_word(phase, period_steps, duty=0.5):
    """SAFF outputs for a DCO at phase (UI) at the reference edge."""
    word = 0
    for k in range(TAPS):
        level = ((phase - k / period_steps) % 1.0) < duty
        word |= (int(level) ^ (k & 1)) << k
    return word


def held_count(phase, duty=0.5):
    """Count of rising edges, one more when the DCO is low at the reference edge."""
    low = (phase % 1.0) >= duty
    return (math.floor(phase) + int(low)) % 32


def thermometer(value, width):
    ones = bin(value).count("1")
    assert value == (1 << ones) - 1 and ones <= width, f"{value:#x} is not a thermometer code"
    return ones


def codes(dut):
    coarse = (~int(dut.coarse_sel.value)) & 31
    medium = 63 - thermometer(int(dut.medium_sel.value), 63)
    fine = 32 - thermometer(int(dut.fine_sel.value), 32)
    return coarse, medium, fine


def signed16(value):
    value = int(value)
    return value - (1 << 16) if value & 0x8000 else value


def phase_error_ui(dut):
    return signed16(dut.phase_error.value) / 2**12


def drive_defaults(dut, fcw=20, preset=(16, 32, 16), gain=0.006, period=25.0, ratio=12.0, duty=0.5,
                   preset_wait=PRESET_WAIT_DEFAULT):
    dut.rst_n.value = 0
    dut.tdc_q.value = 0
    dut.count.value = 0
    dut.enable.value = 0
    dut.preset_start.value = 0
    # logic from before the preset wait, which make_preset_trace.py can build, has no such input
    if hasattr(dut, "preset_wait"):
        dut.preset_wait.value = preset_wait
    dut.gear_override.value = 0
    dut.saff_dither_en.value = 0
    dut.fcw.value = fcw
    dut.preset_codes.value = preset_word(*preset)
    dut.preset_fraction.value = 0
    dut.gain_seed.value = round(gain * 2**18)
    dut.period_seed.value = round(period * 256)
    dut.ratio_seed.value = round(ratio * 256)
    dut.duty_seed.value = round(duty * 2**16)
    dut.alpha.value = ALPHA
    dut.rho.value = RHO


async def start_clock(dut):
    cocotb.start_soon(Clock(dut.ckr, REFERENCE_PS, unit="ps").start(start_high=False))
    await Timer(1, unit="ns")


async def release_reset(dut, cycles=3):
    for _ in range(cycles):
        await RisingEdge(dut.ckr)
    await FallingEdge(dut.ckr)
    dut.rst_n.value = 1


class Dco:
    """Ring oscillator with linear banks, sampled by an ideal TDC and counter."""

    def __init__(self, fcw=20, step_ps=8.0, duty=0.5, fine_gain=0.006, ratio=12.0,
                 coarse_ratio=150.0, centre=(16, 32, 16), offset_codes=0.0, base=None, limits=None,
                 retimer_steps=0.0, node_ratios=None, clock_delays=None, period_linear=False):
        # base is the rate at the centre codes, cycles per reference, the control word by default;
        # limits clamp the rate to the ring's coverage; retimer_steps is how much later than the
        # first SAFF the retimer sees the reference edge; node_ratios gives the medium unit of each
        # ring node in fine codes, unit i on node i mod 3, in place of ratio; clock_delays holds the
        # SAFF clock delay of each level of each dither stage in TDC steps; period_linear makes the
        # banks add period, as the ring's capacitors do, with fine_gain the rate step at base
        self.fcw = fcw
        self.period_linear = period_linear
        self.retimer_steps = retimer_steps
        self.base = float(fcw) if base is None else base
        self.limits = limits
        self.step_ps = step_ps
        self.duty = duty
        self.fine_gain = fine_gain
        self.ratio = ratio
        self.coarse_ratio = coarse_ratio
        self.centre = centre
        self.offset_codes = offset_codes
        self.node_ratios = None if node_ratios is None else tuple(float(r) for r in node_ratios)
        if self.node_ratios is not None and len(self.node_ratios) != 3:
            raise ValueError(f"need a medium unit for each of 3 nodes, got {node_ratios}")
        self.clock_delays = None
        if clock_delays is not None:
            self.clock_delays = [[float(d) for d in stage] for stage in clock_delays]
            if len(self.clock_delays) != 3 or any(len(stage) != 8 for stage in self.clock_delays):
                raise ValueError("need 8 clock delays for each of 3 dither stages")
        self.phase = 0.0
        self.rate = self.base

    def medium_units(self, medium):
        """Fine codes worth the medium units switched off at this code, from the centre code."""
        if self.node_ratios is None:
            return self.ratio * (medium - self.centre[1])
        return (sum(self.node_ratios[i % 3] for i in range(63 - medium, 63))
                - sum(self.node_ratios[i % 3] for i in range(63 - self.centre[1], 63)))

    def cycles_per_reference(self, coarse, medium, fine):
        fine_units = (fine - self.centre[2] + self.medium_units(medium)
                      + self.coarse_ratio * (coarse - self.centre[0]) + self.offset_codes)
        rate = self.base + self.fine_gain * fine_units
        if self.period_linear:
            shortened = self.base - self.fine_gain * fine_units
            rate = self.base**2 / shortened if shortened > 0 else math.inf
        if self.limits is not None:
            rate = min(max(rate, self.limits[0]), self.limits[1])
        return rate

    def period_steps(self, cycles):
        return REFERENCE_PS / cycles / self.step_ps

    def clock_delay(self, levels):
        """SAFF clock delay in TDC steps for the three 3-bit levels of saff_dither."""
        if self.clock_delays is None:
            if levels:
                raise ValueError(f"dither levels {levels:#x} on a ring without SAFF clock delays")
            return 0.0
        return sum(self.clock_delays[stage][(levels >> 3 * stage) & 7] for stage in range(3))

    def sample(self, levels=0):
        """TDC word and held count; the SAFF clock runs late by the dither, the retimer does not."""
        period = self.period_steps(self.rate)
        retimed = self.phase + self.retimer_steps / period
        sampled = self.phase + self.clock_delay(levels) / period
        return tdc_word(sampled, period, self.duty), held_count(retimed, self.duty)

    def advance(self, cycles):
        self.rate = cycles
        self.phase += cycles

    def deviation(self):
        """Distance of the last rising edge from the lock setpoint, UI, positive when late."""
        period = self.period_steps(self.rate)
        target = 3.5 / period
        return (target - self.phase + 0.5) % 1.0 - 0.5


def clock_delays(sizes, spread, seed):
    """SAFF clock delay of each level of each dither stage in TDC steps: each stage spans its size
    in eighths, and every level but the first moves by up to spread of a level, from a fixed seed."""
    if len(sizes) != 3 or any(size <= 0 for size in sizes):
        raise ValueError(f"need a positive size for each of 3 stages, got {sizes}")
    rng = random.Random(seed)
    delays = []
    for size in sizes:
        offsets = [0.0] + [rng.uniform(-spread, spread) for _ in range(7)]
        delays.append([size * (level + offsets[level]) / 8 for level in range(8)])
    return delays


def stage_size(delays):
    """Least-squares delay a level times the number of levels, TDC steps."""
    count = len(delays)
    if count < 2:
        raise ValueError(f"need at least two levels, got {count}")
    mean_level = (count - 1) / 2
    mean_delay = sum(delays) / count
    slope = (sum((level - mean_level) * (delay - mean_delay) for level, delay in enumerate(delays))
             / sum((level - mean_level) ** 2 for level in range(count)))
    return slope * count


def corner_figures(corner):
    return json.loads(FIGURES.read_text())["corners"][corner]


def corner_dco(corner, fcw, base=18.0, **changes):
    """Linear ring with one corner's measured steps, clamped to the measured span.

    The centre codes give base (4.5 GHz by default), so that every word needs a search. Words up
    to 18 take the steps measured near 4 GHz, the others those near 5 GHz.
    """
    figures = corner_figures(corner)
    near = "_4g" if fcw <= 18 else ""
    fine = figures[f"fine_step{near}_mhz"]
    medium = figures[f"medium_step{near}_mhz"]
    settings = dict(fcw=fcw, base=base, step_ps=figures["tdc_step_ps"], duty=figures["duty_pct"] / 100,
                    fine_gain=fine / REFERENCE_MHZ, ratio=medium / fine,
                    coarse_ratio=figures["coarse_step_mhz"] / fine, centre=(16, 32, 16),
                    limits=(1e3 * figures["fmin_ghz"] / REFERENCE_MHZ, 1e3 * figures["fmax_ghz"] / REFERENCE_MHZ))
    settings.update(changes)
    return Dco(**settings)


async def run_loop(dut, dco, cycles, on_edge=None, count_offset=None):
    """Close the loop: sample at each reference edge, then advance with the codes just set."""
    history = []
    for cycle in range(cycles):
        await RisingEdge(dut.ckr)
        await Timer(100, unit="ps")
        state = int(dut.state.value)
        bank = codes(dut)
        if on_edge is not None:
            on_edge(state, dco)
        word, count = dco.sample(int(dut.saff_dither.value))
        if count_offset is not None:
            count = (count + count_offset(cycle)) % 32
        dut.tdc_q.value = word
        dut.count.value = count
        history.append((state, bank, dco.deviation(), phase_error_ui(dut), int(dut.slip.value)))
        if int(dut.dco_en.value):
            dco.advance(dco.cycles_per_reference(*bank))
    return history


def all_known(dut, names):
    unknown = []
    for name in names:
        if not getattr(dut, name).value.is_resolvable:
            unknown.append(f"{name}={getattr(dut, name).value}")
    return unknown


OUTPUTS = ["coarse_sel", "medium_sel", "fine_sel", "dco_en", "bypass", "ref_en", "saff_dither",
           "phase_error", "state", "period_est", "gain_est", "ratio_est", "slip", "saturated", "locked",
           "cal_failed", "loss_count", "search_count"]


async def start(dut, dco, preset_start, fraction=0, **defaults):
    drive_defaults(dut, **defaults)
    dut.preset_fraction.value = fraction
    word, count = dco.sample()
    dut.tdc_q.value = word
    dut.count.value = count
    await start_clock(dut)
    await release_reset(dut)
    dut.enable.value = 1
    dut.preset_start.value = int(preset_start)


async def cold_start(dut, dco, fcw, gain=0.006, period=None):
    """Reset, then enable without a preset so that the logic searches the bands."""
    await start(dut, dco, False, fcw=fcw, gain=gain,
                period=dco.period_steps(float(fcw)) if period is None else period)


async def preset_start(dut, dco, fcw=20, gain=0.006, fraction=0, **defaults):
    """Reset, then enable from the preset codes (the dco's centre), with a preset fraction."""
    await start(dut, dco, True, fraction, fcw=fcw, preset=dco.centre, gain=gain,
                period=dco.period_steps(float(fcw)), **defaults)


def edge_placer(initial_error):
    """on_edge for run_loop: the ring starts at an arbitrary phase, so put its edge initial_error
    (UI) off the setpoint at alignment."""
    def place(state, model):
        if state == ST_ALIGN:
            model.phase += model.deviation() - initial_error
    return place


async def run_watched(dut, dco, cycles, on_edge=None, count_offset=None):
    """run_loop with the lock outputs: one dict a cycle."""
    history = []
    for cycle in range(cycles):
        await RisingEdge(dut.ckr)
        await Timer(100, unit="ps")
        entry = {"cycle": cycle, "state": int(dut.state.value), "codes": codes(dut),
                 "error": phase_error_ui(dut), "slip": int(dut.slip.value),
                 "locked": int(dut.locked.value), "cal_failed": int(dut.cal_failed.value),
                 "losses": int(dut.loss_count.value), "searches": int(dut.search_count.value),
                 "gain": int(dut.gain_est.value) / 2**18, "ratio": int(dut.ratio_est.value) / 2**8,
                 "period": int(dut.period_est.value) / 2**8}
        if on_edge is not None:
            on_edge(cycle, entry, dco)
        word, count = dco.sample(int(dut.saff_dither.value))
        if count_offset is not None:
            count = (count + count_offset(cycle)) % 32
        dut.tdc_q.value = word
        dut.count.value = count
        entry["deviation"] = dco.deviation()
        entry["rate"] = dco.rate
        history.append(entry)
        if int(dut.dco_en.value):
            dco.advance(dco.cycles_per_reference(*entry["codes"]))
    return history
