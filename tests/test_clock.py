# ============================================================================
# test_clock.py  --  the benches' listed clock
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from clock_pwl import EDGE, FREQ, SPAN, corners, deck_text  # noqa: E402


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
