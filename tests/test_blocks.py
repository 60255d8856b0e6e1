"""Tests of the model's limit fit and its bisections in scripts/blocks.py."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import blocks  # noqa: E402
import measure  # noqa: E402


def legs(vs, k, levels=(0.28, 0.5)):
    return list(levels), [blocks.describing(a, vs, k) for a in levels]


@pytest.mark.parametrize("vs, k", [(0.2, 0.0), (0.25, 0.12), (0.17, -0.05)])
def test_fit_finds_a_known_limit(vs, k):
    fit_vs, fit_k, residual = blocks.fit_limit(*legs(vs, k))
    assert abs(fit_vs - vs) < 0.001 and abs(fit_k - k) < 0.002
    assert residual < 0.01


@pytest.mark.parametrize("vs, k", [(0.5, 0.1), (0.05, 0.1), (0.2, 0.7)])
def test_fit_on_the_grid_edge_fails(vs, k):
    with pytest.raises(measure.MeasureError):
        blocks.fit_limit(*legs(vs, k))


def test_settled_point_and_its_failures():
    # a pure tanh limit with Vs = 200 mV at a loop gain of 1.9 settles at 1.14 Vs
    assert abs(blocks.settled(1.9 * measure.RM_OHM, 0.2, 0.0) / 0.2 - 1.14) < 0.01
    assert blocks.settled(0.9 * measure.RM_OHM, 0.2, 0.0) == 0.0
    # a slope of 0.6 left above the limit never brings a loop gain of 2 down to 1
    with pytest.raises(measure.MeasureError):
        blocks.settled(2.0 * measure.RM_OHM, 0.2, 0.6)


def test_linear_for_inverts_the_limit_and_fails_past_its_reach():
    u = blocks.linear_for(0.2, 0.2, 0.0)
    assert abs(u * blocks.describing(u, 0.2, 0.0) - 0.2) < 1e-6
    assert u > 0.2
    with pytest.raises(measure.MeasureError):
        blocks.linear_for(0.3, 0.2, 0.0)
