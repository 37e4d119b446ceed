# ============================================================================
# test_clock.py  --  the benches' listed clock
# ============================================================================

import bisect
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from clock_pwl import EDGE, FREQ, SEGMENT, SETTLE, SPAN, corners, deck_text, listed  # noqa: E402


def test_committed_clock_matches_generator():
    committed = (ROOT / "benches" / "clock.inc").read_text()
    assert committed == deck_text(corners())


def test_corners_rise_first_and_repeat_at_the_clock_period():
    points = corners()
    period = 1.0 / FREQ
    assert points[:4] == [(0.0, 0), (EDGE, 1), (pytest.approx(period / 2), 1), (pytest.approx(period / 2 + EDGE), 0)]
    starts = [t for t, level in points[0::4]]
    for k, start in enumerate(starts):
        assert start == pytest.approx(k * period, rel=0, abs=1e-15)
    assert starts[-1] <= SPAN < starts[-1] + period


def test_corners_only_move_forward():
    times = [t for t, _ in corners()]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_clock_covers_the_longest_run():
    # tone runs 25.5 ms from the operating point
    assert corners()[-1][0] > 25.5e-3


# ----------------------------------------------------------------------------
# Densely listed clock of make record-dense
# ----------------------------------------------------------------------------

def test_listed_corners_keep_the_waveform():
    points = corners()
    extra = listed(points)
    times = [t for t, _ in extra]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert set(points) <= set(extra)
    starts = [t for t, _ in points]
    for t, level in extra:
        k = bisect.bisect_right(starts, t) - 1
        if k + 1 < len(points):
            (t0, v0), (t1, v1) = points[k], points[k + 1]
            assert level == pytest.approx(v0 + (v1 - v0) * (t - t0) / (t1 - t0), abs=1e-9)


def test_listed_corners_are_dense_around_edges():
    extra = listed(corners()[:4])
    first_edge = [t for t, _ in extra if t <= EDGE + SETTLE + 1e-15]
    gaps = [b - a for a, b in zip(first_edge, first_edge[1:])]
    assert max(gaps) == pytest.approx(SEGMENT, rel=1e-6)
    assert len(first_edge) == round((EDGE + SETTLE) / SEGMENT) + 1


def test_falling_edge_is_listed_downwards():
    extra = listed(corners()[:4])
    period = 1.0 / FREQ
    falling = [level for t, level in extra if period / 2 <= t <= period / 2 + EDGE]
    assert falling[0] == 1 and falling[-1] == 0
    assert all(b < a for a, b in zip(falling, falling[1:]))

