import re
from pathlib import Path

import numpy as np
import pytest

from apatrim import clock

ROOT = Path(__file__).resolve().parent.parent
DECKS = ["benches/convert.sp", "benches/tone.sp", "benches/agree.sp", "benches/dac_match.sp", "benches/dac_alone.sp"]


def test_the_committed_clock_is_the_generators():
    assert clock.FILE.read_text() == clock.text()


def test_every_corner_is_listed_in_order():
    points = np.array(clock.corners(clocks=5))
    time, level = points[:, 0], points[:, 1]
    assert np.all(np.diff(time) > 0)
    assert time.size == 1 + 4 * 5
    rises = time[1:][np.diff(level) > 0]
    assert rises == pytest.approx(np.arange(5) * clock.PERIOD + clock.EDGE, abs=1e-15)
    falls = time[1:][np.diff(level) < 0]
    assert falls == pytest.approx(np.arange(5) * clock.PERIOD + clock.PERIOD / 2 + clock.EDGE, abs=1e-15)
    assert level[-1] == 0 and time[-1] == pytest.approx(5 * clock.PERIOD)


def test_the_written_times_keep_their_digits():
    pairs = re.search(r"pwl\(([^)]*)\)", clock.text(clocks=2100)).group(1).split()
    written = np.array(pairs[0::2], dtype=float)
    exact = np.array(clock.corners(clocks=2100))[:, 0]
    assert np.max(np.abs(written - exact)) < 1e-13


@pytest.mark.parametrize("deck", DECKS)
def test_every_deck_ends_within_the_listed_clock(deck):
    text = (ROOT / deck).read_text()
    assert "bench_clock" in text and "pulse(0 {vdd}" not in text
    stop = re.search(r"^tran\s+\S+\s+(\S+)", text, re.MULTILINE).group(1)
    value = float(stop.replace("m", "e-3").replace("u", "e-6"))
    assert value < clock.CLOCKS * clock.PERIOD
