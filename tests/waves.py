"""Transient time grids for tests."""

import numpy as np


def times(stop, step=1e-12, seed=1):
    """Time points with steps spread from 0.3 to 1.7 times step, as a transient run gives."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(1.2 * stop / step)) * step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]
