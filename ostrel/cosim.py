from pathlib import Path

from ostrel.spice import ROOT

INPUT_WIDTH = 160
OUTPUT_WIDTH = 192
LIBRARY = ROOT / "build" / "cosim" / "ostrel_cosim.so"

# input vector fields, lsb first
INPUTS = {
    "ckr": (0, 1),
    "rst_n": (1, 1),
    "tdc_q": (2, 32),
    "count": (34, 5),
    "fcw": (39, 5),
    "preset_codes": (44, 16),
    "gain_seed": (60, 16),
    "period_seed": (76, 16),
    "ratio_seed": (92, 16),
    "enable": (108, 1),
    "preset_start": (109, 1),
    "preset_fraction": (110, 8),
    "saff_dither_en": (118, 1),
    "duty_seed": (119, 9),
    "preset_wait": (128, 2),
}

OUTPUTS = {
    "coarse_sel": (0, 5),
    "medium_sel": (5, 63),
    "fine_sel": (68, 32),
    "dco_en": (100, 1),
    "bypass": (101, 1),
    "ref_en": (102, 1),
    "phase_error": (103, 16),
    "state": (119, 4),
    "slip": (123, 1),
    "saturated": (124, 1),
    "period_est": (125, 16),
    "gain_est": (141, 16),
    "locked": (157, 1),
    "cal_failed": (158, 1),
    "saff_dither": (159, 9),
}


def preset_word(coarse, medium, fine):
    if not (0 <= coarse < 32 and 0 <= medium < 64 and 0 <= fine < 32):
        raise ValueError(f"preset codes out of range: {coarse} {medium} {fine}")
    return (coarse << 11) | (medium << 5) | fine


def bit_nodes(prefix, width):
    return [f"{prefix}{i}" for i in range(width)]


def instance(name, inputs, outputs, library=LIBRARY, delay="50p"):
    """A d_cosim instance line and its model.

    inputs and outputs map a field name to its digital node names, lsb first; every
    other bit is tied to the digital node 'dzero' or left to an unused node.
    """
    din = [None] * INPUT_WIDTH
    for field, nodes in inputs.items():
        start, width = INPUTS[field]
        if len(nodes) != width:
            raise ValueError(f"{field}: {len(nodes)} nodes for {width} bits")
        din[start:start + width] = nodes
    din = [n if n is not None else "dzero" for n in din]
    dout = [f"{name}_nc{i}" for i in range(OUTPUT_WIDTH)]
    for field, nodes in outputs.items():
        start, width = OUTPUTS[field]
        if len(nodes) != width:
            raise ValueError(f"{field}: {len(nodes)} nodes for {width} bits")
        dout[start:start + width] = nodes
    # d_cosim lists each vector most significant bit first
    lines = [f"a{name} [", *wrap(reversed(din)), "+ ] [", *wrap(reversed(dout)), f"+ ] {name}_model",
             f".model {name}_model d_cosim simulation=\"{Path(library)}\" delay={delay} queue_size=1024"]
    return "\n".join(lines)


def wrap(nodes, per_line=12):
    nodes = list(nodes)
    return ["+ " + " ".join(nodes[i:i + per_line]) for i in range(0, len(nodes), per_line)]


def constant_bits(prefix, value, width):
    """Digital nodes tied to the bits of value: names of 'dzero' or 'done'."""
    if value < 0 or value >= 1 << width:
        raise ValueError(f"{value} does not fit {width} bits")
    return ["done" if (value >> i) & 1 else "dzero" for i in range(width)]


TIES = """vtie_high tie_high 0 1
vtie_low tie_low 0 0
atie_high [tie_high] [done] tie_bridge
atie_low [tie_low] [dzero] tie_bridge
.model tie_bridge adc_bridge in_low=0.3 in_high=0.7 rise_delay=1p fall_delay=1p
"""
