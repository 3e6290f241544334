"""Bias and scatter of ring_noise_check.py's jitter-growth estimate on a synthetic random walk.

The check takes each run's mean period from its own edges and the variance over overlapping
windows, which both take part of the accumulated jitter away. The same estimator is applied here
to edges whose periods are white with a known variance. Run from the project's root:

    .venv/bin/python scripts/ring_noise_bias.py
"""
import importlib.util
from pathlib import Path

import numpy as np

PERIOD = 200e-12
GROWTH = 4.6e-17
EDGES = 206
TRIALS = 300
SEED = 5


def main():
    path = Path(__file__).resolve().parent / "ring_noise_check.py"
    spec = importlib.util.spec_from_file_location("ring_noise_check", path)
    check = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(check)
    rng = np.random.default_rng(SEED)
    ratios = []
    for _ in range(TRIALS):
        variances = []
        for _ in check.SEEDS:
            periods = PERIOD + rng.standard_normal(EDGES - 1) * np.sqrt(GROWTH * PERIOD)
            edges = np.concatenate([[0.0], np.cumsum(periods)])
            own = (edges[-1] - edges[0]) / (edges.size - 1)
            variances.append(check.lag_variances(edges, own, check.LAGS))
        slope, _ = np.polyfit(check.LAGS * PERIOD, np.mean(variances, axis=0), 1)
        ratios.append(slope / GROWTH)
    print(f"{TRIALS} trials of {len(check.SEEDS)} runs of {EDGES} edges: estimated over true growth "
          f"{np.mean(ratios):.3f} mean, {np.std(ratios):.3f} standard deviation")


if __name__ == "__main__":
    main()
