import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def irregular_time():
    """Strictly increasing times from 0 to t_stop, steps spread 0.3 to 1.0 of step."""
    def make(t_stop, step, seed=1):
        rng = np.random.default_rng(seed)
        steps = step * rng.uniform(0.3, 1.0, int(2 * t_stop / (0.3 * step)) + 10)
        t = np.concatenate(([0.0], np.cumsum(steps)))
        t = t[t < t_stop]
        return np.append(t, t_stop)
    return make
