"""Tests of the model's limit fit and its bisections in scripts/blocks.py."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import blocks  # noqa: E402
import measure  # noqa: E402


def legs(vs, p, levels=(0.28, 0.5)):
    return list(levels), [blocks.describing(a, vs, p) for a in levels]


def clip_describing(a):
    """Describing function of a hard clip at 1 for a sine of amplitude a > 1."""
    return 2 / math.pi * (math.asin(1 / a) + math.sqrt(1 - 1 / a ** 2) / a)


@pytest.mark.parametrize("vs, p", [(0.2, 2.5), (0.25, 6.0), (0.17, 1.5)])
def test_fit_finds_a_known_limit(vs, p):
    fit_vs, fit_p, residual = blocks.fit_limit(*legs(vs, p))
    assert abs(fit_vs - vs) < 0.001 and abs(fit_p / p - 1) < 0.02
    assert residual < 0.01


@pytest.mark.parametrize("vs, p", [(0.5, 3.0), (0.05, 3.0), (0.2, 60.0)])
def test_fit_on_the_grid_edge_fails(vs, p):
    with pytest.raises(measure.MeasureError):
        blocks.fit_limit(*legs(vs, p))


def test_sharp_limit_is_a_clip_in_both_directions():
    for a in (1.2, 2.0, 4.0):
        assert abs(blocks.describing(a * 0.2, 0.2, 200.0) / clip_describing(a) - 1) < 0.01
    assert abs(blocks.describing(1e-3, 0.2, 2.5) - 1) < 1e-4


def test_settled_point_and_its_failures():
    # a near-clip at 200 mV with a loop gain of 1.9 settles where N(U) = 1 / 1.9
    settled = blocks.settled(1.9 * measure.RM_OHM, 0.2, 200.0)
    low, high = 1.0001, 10.0
    for _ in range(60):
        mid = (low + high) / 2
        low, high = (mid, high) if clip_describing(mid) * 1.9 > 1 else (low, mid)
    assert abs(settled / (0.2 * low * clip_describing(low)) - 1) < 0.01
    assert blocks.settled(0.9 * measure.RM_OHM, 0.2, 2.5) == 0.0
    # a loop gain so high that even 10 V in leaves it above 1 has no root in the interval
    with pytest.raises(measure.MeasureError):
        blocks.settled(100.0 * measure.RM_OHM, 0.2, 2.5)


def test_linear_for_inverts_the_limit_and_fails_past_its_reach():
    u = blocks.linear_for(0.2, 0.2, 2.5)
    assert abs(u * blocks.describing(u, 0.2, 2.5) - 0.2) < 1e-6
    assert u > 0.2
    with pytest.raises(measure.MeasureError):
        blocks.linear_for(0.3, 0.2, 2.5)
