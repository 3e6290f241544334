"""The whole analog loop on transistors around the logic, as one ngspice deck."""
import math
from dataclasses import dataclass

from ostrel import cosim
from ostrel.measure import MeasurementError
from ostrel.model.logic.package import PRESET_WAIT_DEFAULT

FREF = 250e6
LOGIC_DRIVE_OHM = 1000
REF_SOURCE_OHM = 100
EDGE = 20e-12
CLOCK_TREE_LOAD = "100f"
LOGIC_CLOCK_LOAD = "5f"
# a flop's data pin, 0.56 fF in the kit's typical sequential library
LOGIC_INPUT_LOAD = "0.6f"

BANKS = {"coarse": 5, "medium": 63, "fine": 32}
DITHER_BITS = 9
DUTY_BITS = 9
# the logic clamps its duty ratio to this range
DUTY_RANGE = (0.25, 0.75)


@dataclass
class Start:
    fcw: int
    coarse: int
    medium: int
    fine: int
    gain_seed: int
    period_seed: int
    ratio_seed: int
    # ring's duty ratio at the preset codes in 2^-9
    duty_seed: int
    fraction: int = 0
    reference_delay: float = 1e-9
    reset_release: float = 0.5e-9
    saff_dither: bool = True
    # last cycle of the preset start's wait, counted from 0
    preset_wait: int = PRESET_WAIT_DEFAULT


def preset_from_codes(codes):
    """Preset codes in the logic's sense (a higher code is faster) from codes in connected
    units, with the fine code's fraction in 1/256 for the integral."""
    fine = 32 - (codes["fine"] + codes["fraction"])
    whole = math.floor(fine)
    fraction = round((fine - whole) * 256)
    if fraction == 256:
        whole, fraction = whole + 1, 0
    if not 0 <= whole < 32:
        raise MeasurementError(f"fine code {fine:.3f} does not fit the preset's five bits")
    return dict(coarse=31 - codes["coarse"], medium=63 - codes["medium"], fine=whole, fraction=fraction)


def duty_seed(duty):
    """The wrapper's duty seed from a measured duty ratio."""
    if not DUTY_RANGE[0] <= duty <= DUTY_RANGE[1]:
        raise MeasurementError(f"duty ratio {duty} lies outside the logic's {DUTY_RANGE[0]} to {DUTY_RANGE[1]}")
    return round(duty * 2**DUTY_BITS)


def reference_pulse(delay, vdd):
    return [0, vdd, delay, EDGE, EDGE, 0.5 / FREF - EDGE, 1 / FREF]


def reference_source(name, node, delay, vdd="{vdd}"):
    """A 250 MHz reference with real edges through a real source impedance."""
    values = " ".join(f"{v:.6g}" if isinstance(v, float) else str(v) for v in reference_pulse(delay, vdd))
    return f"v{name} {node}_src vss pulse({values})\nr{name} {node}_src {node} {REF_SOURCE_OHM}"


def logic_inputs(nets):
    """Each analog output that the logic reads drives a flop's data pin over its own wire. Left
    unloaded, a SAFF output has only its driver's junctions and swings half the supply within one
    time step as a late SAFF resolves."""
    return [f"clogic_{net} {net} vss {{{LOGIC_INPUT_LOAD}*cscale+cwire}}" for net in nets]


def logic_drive(digital, analog):
    # the logic's outputs reach the analog pins through a driver's resistance
    return f"a{analog}_da [{digital}] [{analog}_drv] logic_out\nr{analog}_drv {analog}_drv {analog} {LOGIC_DRIVE_OHM}"


def closed_loop(start, library=cosim.LIBRARY):
    bank_pins = [f"{b}{i}" for b, n in BANKS.items() for i in range(n)]
    dither_pins = [f"dither{i}" for i in range(DITHER_BITS)]
    q = [f"q{k}" for k in range(32)]
    count = [f"count{i}" for i in range(5)]
    lines = ["vvdd vdd vss {vdd}", "vvss vss 0 0", cosim.TIES]
    lines.append(reference_source("ref", "fref", start.reference_delay))

    pins = ["fref", "ref_en", "en", "bypass", *bank_pins, *dither_pins, "clk_out", "ckr", *count, *q]
    lines.append("xa vdd vss " + " ".join(pins) + " ostrel_analog")
    lines.append(f"cclock_tree clk_out vss {{{CLOCK_TREE_LOAD}*cscale}}")
    lines.append(f"clogic_clock ckr vss {{{LOGIC_CLOCK_LOAD}*cscale}}")
    lines += logic_inputs([*count, *q])

    # logic outputs to the analog pins
    for pin in ["ref_en", "en", "bypass", *bank_pins, *dither_pins]:
        lines.append(logic_drive(f"d_{pin}", pin))
    lines.append(f".model logic_out dac_bridge out_low=0 out_high={{vdd}} t_rise={EDGE} t_fall={EDGE}")

    # analog outputs to the logic
    for pin in ["ckr", *count, *q]:
        lines.append(f"a{pin}_ad [{pin}] [d_{pin}] logic_in")
    lines.append(".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p")
    lines.append(f"vrst rst_a vss pwl(0 0 {start.reset_release} 0 {start.reset_release + EDGE} {{vdd}})")
    lines.append("arst [rst_a] [d_rst_n] logic_in")

    # sel bits from the logic are in the capacitance sense, as the dco's pins
    inputs = {
        "ckr": ["d_ckr"], "rst_n": ["d_rst_n"], "tdc_q": [f"d_q{k}" for k in range(32)],
        "count": [f"d_count{i}" for i in range(5)],
        "fcw": cosim.constant_bits("fcw", start.fcw, 5),
        "preset_codes": cosim.constant_bits("preset", cosim.preset_word(start.coarse, start.medium, start.fine), 16),
        "preset_fraction": cosim.constant_bits("fraction", start.fraction, 8),
        "gain_seed": cosim.constant_bits("gain", start.gain_seed, 16),
        "period_seed": cosim.constant_bits("period", start.period_seed, 16),
        "ratio_seed": cosim.constant_bits("ratio", start.ratio_seed, 16),
        "duty_seed": cosim.constant_bits("duty", start.duty_seed, DUTY_BITS),
        "enable": ["done"], "preset_start": ["done"],
        "saff_dither_en": ["done" if start.saff_dither else "dzero"],
        "preset_wait": cosim.constant_bits("wait", start.preset_wait, 2),
    }
    outputs = {
        "coarse_sel": [f"d_coarse{i}" for i in range(5)],
        "medium_sel": [f"d_medium{i}" for i in range(63)],
        "fine_sel": [f"d_fine{i}" for i in range(32)],
        "dco_en": ["d_en"], "bypass": ["d_bypass"], "ref_en": ["d_ref_en"],
        "phase_error": [f"d_perr{i}" for i in range(16)], "state": [f"d_state{i}" for i in range(4)],
        "slip": ["d_slip"], "saturated": ["d_saturated"],
        "period_est": [f"d_period{i}" for i in range(16)], "gain_est": [f"d_gain{i}" for i in range(16)],
        "saff_dither": [f"d_{pin}" for pin in dither_pins],
    }
    lines.append(cosim.instance("ctrl", inputs, outputs, library))
    return "\n".join(lines) + "\n"
