import math

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from harness import (ST_ACQUIRE, ST_ALIGN, ST_FAILURE, ST_PRESET_WAIT, ST_RESET, ST_TRACK, Dco, codes,
                     preset_word, release_reset, start_clock)
from plant import Plant

from ostrel.model.logic.package import ALPHA_DEFAULT, PRESET_WAIT_DEFAULT, RHO_DEFAULT

CTRL = 0x0
FCW = 0x1
ALPHA_REG = 0x2
RHO_REG = 0x3
STATUS = 0x4
CODES = 0x5
FINE = 0x6
PERIOD = 0x7
GAIN = 0x8
RATIO = 0x9
RATIO_MEAN_CYCLES = 20
LOSSES = 0xA
SEARCHES = 0xB
PRESET = 0xC
FRACTION = 0xD
DUTY = 0xE
PHASE = 0xF

ENABLE = 1 << 0
STANDBY = 1 << 1
PRESET_START = 1 << 4
WAIT_SHIFT = 5

# the reset value of every register while the core sits in reset
RESET_VALUES = {
    CTRL: PRESET_WAIT_DEFAULT << WAIT_SHIFT,
    FCW: 18,
    ALPHA_REG: ALPHA_DEFAULT,
    RHO_REG: RHO_DEFAULT,
    STATUS: ST_RESET,
    CODES: (16 << 6) | 32,
    FINE: 16,
    PERIOD: 6979,
    GAIN: 3831,
    RATIO: 3717,
    DUTY: 0x8000,
    PRESET: preset_word(16, 32, 16),
    FRACTION: 0,
    LOSSES: 0,
    SEARCHES: 0,
    PHASE: 0,
}

# bits that each writable register keeps
WRITABLE = {CTRL: 0x007F, FCW: 0x001F, ALPHA_REG: 0xFFFF, RHO_REG: 0xFFFF, PERIOD: 0xFFFF, GAIN: 0xFFFF,
            RATIO: 0xFFFF, DUTY: 0xFFFF, PRESET: 0xFFFF, FRACTION: 0x00FF}
READ_ONLY = [STATUS, CODES, FINE, LOSSES, SEARCHES, PHASE]

# core inputs behind each writable register, as (name, lsb, width) within its word
CORE_INPUTS = {
    CTRL: [("enable", 0, 1), ("saff_dither_en", 2, 1), ("gear_override", 3, 1), ("preset_start", 4, 1),
           ("preset_wait", 5, 2)],
    FCW: [("fcw", 0, 5)],
    ALPHA_REG: [("alpha", 0, 16)],
    RHO_REG: [("rho", 0, 16)],
    PERIOD: [("period_seed", 0, 16)],
    GAIN: [("gain_seed", 0, 16)],
    RATIO: [("ratio_seed", 0, 16)],
    DUTY: [("duty_seed", 0, 16)],
    PRESET: [("preset_codes", 0, 16)],
    FRACTION: [("preset_fraction", 0, 8)],
}


async def write(dut, address, value):
    await FallingEdge(dut.ckr)
    dut.wr_en.value = 1
    dut.addr.value = address
    dut.wdata.value = value
    await FallingEdge(dut.ckr)
    dut.wr_en.value = 0


async def read(dut, address):
    await FallingEdge(dut.ckr)
    dut.wr_en.value = 0
    dut.addr.value = address
    await RisingEdge(dut.ckr)
    await ReadOnly()
    return int(dut.rdata.value)


async def read_all(dut):
    return {address: await read(dut, address) for address in range(16)}


async def powered_up(dut, tdc_q=0, count=0, clock=True):
    dut.rst_n.value = 0
    dut.wr_en.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.tdc_q.value = tdc_q
    dut.count.value = count
    if clock:
        await start_clock(dut)
    await release_reset(dut)
    # the core's reset synchroniser releases two edges later
    for _ in range(3):
        await RisingEdge(dut.ckr)


async def ratio_mean_settled(dut):
    # the ratio mean is taken every 10 cycles on a shared multiplier, so RATIO reads the
    # learned ratios, or the seeds in reset, 20 cycles after they change
    for _ in range(RATIO_MEAN_CYCLES):
        await RisingEdge(dut.ckr)


def status_word(dut):
    core = dut.u_core
    return (int(core.state.value) | int(core.locked.value) << 4 | int(core.cal_failed.value) << 5
            | int(core.saturated.value) << 6 | int(core.slip.value) << 7)


class Loop:
    """The ring closed around the controller at each reference edge, with STATUS on the bus and
    read every cycle against the core's own outputs."""

    def __init__(self, dut, dco, on_edge=None, count_offset=None):
        self.dut = dut
        self.dco = dco
        self.on_edge = on_edge
        self.count_offset = count_offset
        self.history = []
        self.mismatches = []

    async def run(self, cycles):
        dut = self.dut
        expected = None
        for cycle in range(cycles):
            await RisingEdge(dut.ckr)
            await Timer(100, unit="ps")
            if expected is not None and int(dut.addr.value) == STATUS and not int(dut.wr_en.value):
                seen = int(dut.rdata.value)
                if seen != expected:
                    self.mismatches.append((cycle, seen, expected))
            expected = status_word(dut)
            state = expected & 15
            if self.on_edge is not None:
                self.on_edge(state, self.dco)
            word, count = self.dco.sample(int(dut.saff_dither.value))
            if self.count_offset is not None:
                count = (count + self.count_offset(cycle)) % 32
            dut.tdc_q.value = word
            dut.count.value = count
            self.history.append((state, expected, codes(dut), int(dut.bypass.value), int(dut.dco_en.value)))
            if int(dut.dco_en.value):
                self.dco.advance(self.dco.cycles_per_reference(*codes(dut)))


def check_status(loop):
    assert not loop.mismatches, "STATUS read back against the core (cycle, read, core): " + ", ".join(
        f"({c}, {s:#04x}, {e:#04x})" for c, s, e in loop.mismatches[:10])


@cocotb.test()
async def reset_values(dut):
    await powered_up(dut)
    await ratio_mean_settled(dut)
    found = await read_all(dut)
    wrong = [f"{address:#x} reads {found[address]:#06x}, not {value:#06x}"
             for address, value in RESET_VALUES.items() if found[address] != value]
    assert not wrong, "; ".join(wrong)


@cocotb.test()
async def writable_registers_read_back(dut):
    await powered_up(dut)
    # enable stays low, so that the core holds its seeds as its estimates
    patterns = [0xFFFE, 0x5A5A, 0xA5A4, 0x1234]
    for pattern in patterns:
        for address, mask in WRITABLE.items():
            await write(dut, address, pattern)
        await ratio_mean_settled(dut)
        for address, mask in WRITABLE.items():
            value = await read(dut, address)
            assert value == pattern & mask, f"{address:#x} reads {value:#06x} after {pattern:#06x}"
            for name, lsb, width in CORE_INPUTS[address]:
                core = int(getattr(dut.u_core, name).value)
                assert core == (pattern >> lsb) & ((1 << width) - 1), f"core {name} is {core:#x} after {pattern:#06x}"
        assert int(dut.u_regs.standby.value) == int(pattern & STANDBY != 0)


@cocotb.test()
async def read_only_registers_ignore_writes(dut):
    await powered_up(dut)
    await ratio_mean_settled(dut)
    before = await read_all(dut)
    for address in READ_ONLY:
        for value in (0xFFFF, 0x0000, 0x5A5A):
            await write(dut, address, value)
            after = await read_all(dut)
            changed = [f"{a:#x}" for a in range(16) if after[a] != before[a]]
            assert not changed, f"writing {value:#06x} to {address:#x} changed {', '.join(changed)}"
    assert int(dut.u_core.state.value) == ST_RESET


@cocotb.test()
async def seeds_reach_the_estimates(dut):
    # in reset the core loads its seeds every cycle, so the estimates read back as the seeds
    await powered_up(dut)
    seeds = {PERIOD: 7100, GAIN: 2900, RATIO: 3500}
    for address, value in seeds.items():
        await write(dut, address, value)
    await ratio_mean_settled(dut)
    for address, value in seeds.items():
        assert await read(dut, address) == value
    names = {PERIOD: "period_est", GAIN: "gain_est", RATIO: "ratio_est"}
    for address, name in names.items():
        assert int(getattr(dut.u_core, name).value) == seeds[address], f"{name} is not its seed"


async def preset_started(dut, dco, wait, preset=(16, 32, 16), fraction=0, fcw=20, gain=0.006, clock=True):
    word, count = dco.sample()
    await powered_up(dut, word, count, clock)
    await write(dut, FCW, fcw)
    await write(dut, PERIOD, round(dco.period_steps(float(fcw)) * 256))
    await write(dut, GAIN, round(gain * 2**18))
    await write(dut, PRESET, preset_word(*preset))
    await write(dut, FRACTION, fraction)
    assert await read(dut, STATUS) == ST_RESET
    await write(dut, CTRL, ENABLE | PRESET_START | wait << WAIT_SHIFT)
    dut.addr.value = STATUS


@cocotb.test()
async def preset_wait_sets_the_start(dut):
    """Each setting of the wait: cycles in the wait, cycles under bypass after the ring starts,
    and the preset codes on the banks from the first cycle of the wait."""
    for wait in range(4):
        dut.rst_n.value = 0
        await Timer(10, unit="ns")
        dco = Dco(fcw=20, step_ps=8.0, fine_gain=0.006, centre=(21, 40, 9))
        await preset_started(dut, dco, wait, preset=(21, 40, 9), clock=wait == 0)
        loop = Loop(dut, dco)
        await loop.run(20)
        check_status(loop)
        states = [entry[0] for entry in loop.history]
        assert ST_PRESET_WAIT in states, f"wait {wait}: no preset wait in {states}"
        begin = states.index(ST_PRESET_WAIT)
        waited = states[begin:].index(ST_ALIGN)
        assert waited == max(wait, 1) + 1, f"wait {wait}: {waited} cycles in the wait"
        assert states[begin + waited + 1] == ST_ACQUIRE
        running = [entry for entry in loop.history if entry[4]]
        bypassed = sum(entry[3] for entry in running)
        assert bypassed == min(max(wait, 1), 2), f"wait {wait}: {bypassed} cycles under bypass"
        assert loop.history[begin][2] == (21, 40, 9), f"wait {wait}: codes {loop.history[begin][2]}"
        dut._log.info("wait %d: %d cycles, %d under bypass", wait, waited, bypassed)


@cocotb.test()
async def status_through_a_preset_lock_and_a_slip(dut):
    dco = Dco(fcw=20, step_ps=8.0, fine_gain=0.006, centre=(16, 32, 16))

    def place(state, model):
        if state == ST_ALIGN:
            model.phase += model.deviation() - 0.3

    wrong_cycle = 200
    await preset_started(dut, dco, 1)
    loop = Loop(dut, dco, on_edge=place, count_offset=lambda cycle: int(cycle == wrong_cycle))
    await loop.run(230)
    check_status(loop)
    words = [entry[1] for entry in loop.history]
    states = [word & 15 for word in words]
    for state in (ST_PRESET_WAIT, ST_ALIGN, ST_ACQUIRE, ST_TRACK):
        assert state in states, f"state {state} never read"
    assert any(word >> 4 & 1 for word in words), "locked never read"
    assert any(word >> 7 & 1 for word in words), "slip never read"
    assert not any(word >> 5 & 1 for word in words), "calibration failed on a preset start"
    assert await read(dut, SEARCHES) == 0


@cocotb.test()
async def standby_request_leaves_a_locked_loop_running(dut):
    # standby has no state yet, so the request is only stored and read back
    dco = Dco(fcw=20, step_ps=8.0, fine_gain=0.006, centre=(16, 32, 16))

    def place(state, model):
        if state == ST_ALIGN:
            model.phase += model.deviation() - 0.3

    await preset_started(dut, dco, 1)
    loop = Loop(dut, dco, on_edge=place)
    running = cocotb.start_soon(loop.run(220))
    for _ in range(160):
        await RisingEdge(dut.ckr)
    await write(dut, CTRL, ENABLE | PRESET_START | STANDBY | 1 << WAIT_SHIFT)
    dut.addr.value = STATUS
    await running
    check_status(loop)
    words = [entry[1] for entry in loop.history]
    assert words[150] & 15 == ST_TRACK and words[150] >> 4 & 1, f"not locked before the request: {words[150]:#04x}"
    after = words[165:]
    assert all(word == words[150] for word in after), f"STATUS moved after the request: {sorted(set(after))}"
    assert int(dut.u_regs.standby.value) == 1
    assert await read(dut, CTRL) == ENABLE | PRESET_START | STANDBY | 1 << WAIT_SHIFT


@cocotb.test()
async def status_saturated_in_a_short_pull_in(dut):
    # the ring runs 25 fine codes slow of the preset, beyond the fine bank's top
    dco = Dco(fcw=20, step_ps=8.0, fine_gain=0.006, centre=(16, 32, 16), offset_codes=-25.0)
    await preset_started(dut, dco, 1)
    loop = Loop(dut, dco)
    await loop.run(90)
    check_status(loop)
    words = [entry[1] for entry in loop.history]
    assert any(word >> 6 & 1 for word in words), "saturated never read"


@cocotb.test()
async def unreachable_word_reads_calibration_failed(dut):
    dco = Plant("slow", 20)
    low, high = dco.limits()
    word = math.floor(high) + 1
    assert word < 32, f"the slow ring reaches {high:.2f}, so every word can be reached"
    sample, count = dco.sample()
    await powered_up(dut, sample, count)
    await write(dut, FCW, word)
    await write(dut, PERIOD, round(dco.period_steps(float(word)) * 256))
    await write(dut, GAIN, round(0.006 * 2**18))
    await write(dut, CTRL, ENABLE | PRESET_WAIT_DEFAULT << WAIT_SHIFT)
    dut.addr.value = STATUS
    loop = Loop(dut, dco)
    await loop.run(680)
    check_status(loop)
    status = await read(dut, STATUS)
    assert status & 15 == ST_FAILURE and status >> 5 & 1, f"STATUS {status:#04x} after a word beyond the bands"
    assert not status >> 4 & 1
    assert await read(dut, SEARCHES) == 1
    assert await read(dut, CODES) & 63 == 63 and await read(dut, FINE) == 32
