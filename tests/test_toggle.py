import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "sizing"))
import toggle  # noqa: E402

PERIOD = 1e-9 / 5
VDD = 1.2


def square(ratio, low=0.0, high=VDD, cycles=40, shift=0.0):
    """Samples of an output that toggles every `ratio` / 2 input periods, with 10 ps edges."""
    times, wave = [], []
    half = ratio * PERIOD / 2
    steps = 400
    for index in range(steps * cycles + 1):
        moment = index * PERIOD * cycles / (steps * cycles)
        phase = ((moment - shift) / half) % 2
        level = high if phase < 1 else low
        times.append(moment)
        wave.append(level)
    return times, wave


def rises(ratio, **shape):
    times, wave = square(ratio, **shape)
    return toggle.full_swing_edges(times, wave, VDD, 10 * PERIOD, 26 * PERIOD)


def test_exact_half_passes():
    assert toggle.divides(rises(2), 2, PERIOD, toggle.JUDGED)


def test_divide_by_three_fails():
    assert not toggle.divides(rises(3), 2, PERIOD, toggle.JUDGED)


def test_quarter_passes_for_the_loads_only():
    assert toggle.divides(rises(4), 4, PERIOD, toggle.JUDGED)
    assert not toggle.divides(rises(4), 2, PERIOD, toggle.JUDGED)


@pytest.mark.parametrize("high, low, verdict", [(0.91 * VDD, 0.0, True), (0.89 * VDD, 0.0, False),
                                                 (VDD, 0.09 * VDD, True), (VDD, 0.11 * VDD, False)])
def test_swing_just_inside_and_past_ten_percent(high, low, verdict):
    assert toggle.divides(rises(2, high=high, low=low), 2, PERIOD, toggle.JUDGED) is verdict


@pytest.mark.parametrize("spacing, verdict", [(2.24, True), (2.26, False), (1.76, True), (1.74, False)])
def test_edge_spacing_just_inside_and_past(spacing, verdict):
    edges = [10 * PERIOD + index * spacing * PERIOD for index in range(8)]
    assert toggle.divides(edges, 2, PERIOD, toggle.JUDGED) is verdict


def test_missing_edges_fail():
    assert not toggle.divides(None, 2, PERIOD, toggle.JUDGED)
    assert not toggle.divides([], 2, PERIOD, toggle.JUDGED)
    edges = [10 * PERIOD + index * 2 * PERIOD for index in range(6)]
    assert not toggle.divides(edges, 2, PERIOD, toggle.JUDGED)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        toggle.judge(tmp_path, "typ", PERIOD)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "waves.txt").write_text("no numbers here\n1e-9 x 2e-9 y\n")
    assert not toggle.judge(tmp_path, "typ", PERIOD)
