"""Cross-check of the ISF phase noise estimate against a transient with injected device noise.

The ring runs on its own with each ring device's thermal noise as a seeded white current into
its node, sized from the device's .noise density averaged over the cycle. The growth of the
accumulated edge jitter with delay gives the 1/f^2 level, which is set beside the ISF estimate for
the same stationary sources. Run from the project's root, once, at typical:

    .venv/bin/python scripts/ring_noise_check.py [--folder build/ring_noise_check]
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ostrel import dco_fit, dco_noise, dco_runs  # noqa: E402
from ostrel.measure import MeasurementError, crossings  # noqa: E402
from ostrel.spice import CORNERS, Corner, check_span, control, read_wrdata, run  # noqa: E402

# connected units (3, 33, 16), the typical start codes around 5 GHz, in logic codes
CODES = (28, 30, 16)
SEEDS = (1, 2, 3)
CYCLES = 210
SKIP_CYCLES = 4
LAGS = np.arange(4, 41)
RING_SOURCES = ("ring_a", "ring_b", "ring_c", "stop")
# noise samples every fourth time step, since each PWL corner is a breakpoint; the linear
# interpolation still passes 99.7 % of the density at the carrier
NOISE_SPACING = 4


def injected_sources(estimate):
    """Ring devices with the node each feeds and its white density there, averaged over the cycle."""
    white = estimate.details["white"]
    sources = []
    for name, source in estimate.details["devices"].items():
        if source not in RING_SOURCES:
            continue
        means = {node: float(np.mean(white[node][name])) for node in dco_noise.NODES}
        node = max(means, key=means.get)
        sources.append((name.split(".")[-1], node, means[node]))
    return sources


def stationary_estimate(estimate, sources):
    """ISF estimate of L f^2 for the injected stationary sources: mean(Gamma^2) S / (8 pi^2 q_max^2)."""
    total = 0.0
    for _, node, density in sources:
        isf = estimate.isf[node]
        total += isf.rms()**2 / isf.q_max**2 * density / (8 * np.pi**2)
    return total


def noise_pwl(density, step, count, rng):
    # single-sided density S over a sample spacing dt has variance S / (2 dt)
    values = rng.standard_normal(count) * np.sqrt(density / (2 * step))
    times = np.arange(count) * step
    pairs = [f"{t:.6e} {v:.5e}" for t, v in zip(times, values)]
    return "\n+ ".join(" ".join(pairs[i:i + 40]) for i in range(0, len(pairs), 40))


def bare_ring_deck(corner, connected, state, sources, step, stop, seed):
    rng = np.random.default_rng(seed)
    text = dco_fit.read_netlist(corner.netlist or dco_noise.ROOT / "circuits/dco.sp")
    bits = dco_fit.code_bits(*connected)
    lines = [f"* bare ring with device noise, seed {seed}"] + corner.header_lines() + dco_noise.probe_subckt(text)
    lines += ["Vss vss 0 0", "Vdco vdd 0 {vdd}", "Ven en 0 {vdd}"]
    lines += [f"V{bit} {bit} 0 {corner.vdd if level else 0}" for bit, level in bits.items()]
    lines.append(f"Xdco vdd vss en {' '.join(dco_runs.BITS)} ckv_a ckv_b ckv_c ring_a ring_b ring_c dco_probe")
    lines += [f"Cw_{net} {net} vss {{cwire}}" for net in ("ckv_a", "ckv_b", "ckv_c")]
    count = int(np.ceil(stop / (NOISE_SPACING * step))) + 2
    for name, node, density in sources:
        lines.append(f"Inoise_{name} 0 ring_{node} pwl({noise_pwl(density, NOISE_SPACING * step, count, rng)})")
    for node, level in state.items():
        if node.startswith("xdco."):
            short = node[len("xdco."):]
            lines.append(f".ic v({'ring_' + short if short in dco_noise.NODES else node})={level:.6g}")
    lines += [".option method=trap klu", ".save v(ring_a)"]
    body = [f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic", "wrdata ring.txt v(ring_a)"]
    return "\n".join(lines + [control(*body), ".end"])


def lag_variances(edges, period, lags):
    """Variance of the time over each lag's edges, less lag periods, over every start edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < lags.max() + 20:
        raise MeasurementError(f"only {edges.size} edges for lags up to {lags.max()}")
    return np.array([np.var(edges[lag:] - edges[:-lag] - lag * period) for lag in lags])


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default="build/ring_noise_check")
    args = parser.parse_args()
    folder = Path(args.folder).resolve()
    corner = Corner(**CORNERS["typical"])

    estimate = dco_noise.dco_noise(corner, folder / "isf", CODES)
    sources = injected_sources(estimate)
    predicted = stationary_estimate(estimate, sources)
    cyclostationary = sum(estimate.thermal[s] for s in RING_SOURCES)

    state = dco_runs.read_state(folder / "isf" / "settled.ic")
    period = 1 / estimate.carrier_hz
    step = period / dco_noise.STEPS_PER_CYCLE
    stop = float(f"{CYCLES * period:.4e}")
    connected = dco_noise.connected_codes(CODES)
    variances = []
    for seed in SEEDS:
        name = f"ring_seed{seed}"
        run(bare_ring_deck(corner, connected, state, sources, step, stop, seed), folder, name)
        time_s, waves = read_wrdata(folder / "ring.txt", ["a"])
        check_span(time_s, stop)
        (folder / "ring.txt").rename(folder / f"{name}.txt")
        edges = crossings(time_s, waves["a"], corner.vdd / 2, "rise")[SKIP_CYCLES:]
        own_period = (edges[-1] - edges[0]) / (edges.size - 1)
        variances.append(lag_variances(edges, own_period, LAGS))
        print(f"seed {seed}: {edges.size} edges, period {own_period * 1e12:.3f} ps")

    variance = np.mean(variances, axis=0)
    delays = LAGS * period
    slope, intercept = np.polyfit(delays, variance, 1)
    if slope <= 0:
        raise MeasurementError("the accumulated jitter does not grow with delay")
    simulated = estimate.carrier_hz**2 * slope

    print(f"carrier {estimate.carrier_hz / 1e9:.4f} GHz, {len(SEEDS)} seeds of {CYCLES} cycles, lags "
          f"{LAGS[0]} to {LAGS[-1]} periods")
    for name, node, density in sources:
        print(f"  {name} into node {node}: {np.sqrt(density) * 1e12:.3f} pA/sqrt(Hz)")
    print(f"jitter variance grows {slope * 1e-9 * 1e30:.4g} fs^2 a ns, intercept "
          f"{np.sqrt(max(intercept, 0)) * 1e15:.2f} fs rms")
    print(f"transient L f^2 {simulated:.4g} Hz^2, L(1 MHz) {10 * np.log10(simulated / 1e12):.2f} dBc/Hz")
    print(f"ISF estimate, stationary sources: L f^2 {predicted:.4g} Hz^2, "
          f"L(1 MHz) {10 * np.log10(predicted / 1e12):.2f} dBc/Hz")
    print(f"ISF estimate, cyclostationary ring devices: L f^2 {cyclostationary:.4g} Hz^2, "
          f"L(1 MHz) {10 * np.log10(cyclostationary / 1e12):.2f} dBc/Hz")
    print(f"ratio transient / stationary ISF estimate {simulated / predicted:.3f}")


if __name__ == "__main__":
    main()
