"""Estimated DCO phase noise at the codes of 5 GHz at each sign-off corner, one corner at a time.

The codes are the committed start codes of ostrel/start_codes.json in logic codes, with fine at
mid-scale as the model's nearest codes have it. Run from the project's root:

    .venv/bin/python scripts/dco_noise_corners.py [--folder build/dco_noise] [corner ...]
"""
import argparse
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ostrel import dco_fit, dco_noise  # noqa: E402
from ostrel.blocks import KNOWN_CODES  # noqa: E402
from ostrel.spice import CORNERS, Corner  # noqa: E402


def logic_codes(name):
    entry = json.loads(KNOWN_CODES.read_text())["corners"][name]
    return (2**dco_fit.COARSE_BITS - 1 - entry["coarse"], dco_fit.MEDIUM_UNITS - entry["medium"], 16)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default="build/dco_noise")
    parser.add_argument("corners", nargs="*", default=["typical", "slow", "fast"])
    args = parser.parse_args()
    rows = []
    for name in args.corners:
        corner = Corner(**CORNERS[name])
        started = time.monotonic()
        estimate = dco_noise.dco_noise(corner, Path(args.folder) / name, logic_codes(name))
        seconds = time.monotonic() - started
        rows.append((name, estimate, seconds))
        print(f"{name}: sources at 1 MHz, dBc/Hz (1/f^2, 1/f^3)")
        for source, (white, pink) in estimate.source_dbc().items():
            print(f"  {source:8s} {white:7.1f} {pink:7.1f}")
        for node, isf in estimate.isf.items():
            print(f"  node {node}: C {isf.q_max / corner.vdd * 1e15:.1f} fF, kick {isf.charge / isf.q_max:.2%} of "
                  f"q_max, Gamma rms {isf.rms():.3f}, mean {isf.mean():+.4f}")
        print(f"  linearity {estimate.linearity:.2%} of the largest Gamma, edge fit residual "
              f"{estimate.residual_s * 1e15:.2f} fs rms")
    print("corner   codes          f0 GHz  power uW  L(1MHz) dBc/Hz  1/f3 corner MHz  FoM dB  wall s")
    for name, estimate, seconds in rows:
        print(f"{name:8s} {str(estimate.codes):14s} {estimate.carrier_hz / 1e9:6.3f}  {estimate.power_w * 1e6:8.1f}"
              f"  {estimate.estimated_l_dbc():14.1f}  {estimate.estimated_corner_hz() / 1e6:15.3f}"
              f"  {estimate.estimated_fom_db():6.1f}  {seconds:6.0f}")


if __name__ == "__main__":
    main()
