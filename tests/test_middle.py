import numpy as np
import pytest

from sugrix.duobinary import symbols
from sugrix.eye import measure, middle, middle_runs
from sugrix.prbs import prbs7

PERIOD = 40e-12
START = 100e-12
LEAD = 20
JUDGED = 127


def stream():
    return np.concatenate((prbs7(LEAD, 0x35), prbs7(JUDGED + 10)))


def trapezoid(levels, ramp):
    """Each bit moves linearly to its level over `ramp` seconds from its start, then holds."""
    starts = START + np.arange(len(levels)) * PERIOD
    times = np.ravel(np.column_stack((starts, starts + ramp)))
    volts = np.ravel(np.column_stack((np.concatenate(([levels[0]], levels[:-1])), levels)))
    return np.concatenate(([0.0], times)), np.concatenate(([levels[0]], volts))


def judge(levels, ramp=0.05 * PERIOD):
    times, volts = trapezoid(levels, ramp)
    bits = stream()
    eye = measure(times, volts, bits, PERIOD, LEAD, START, JUDGED, 8 * PERIOD)
    return middle(times, volts, bits, PERIOD, LEAD, START, JUDGED, eye)


def test_runs_of_three_or_more_middle_symbols():
    assert middle_runs([1, 0, 0, 0, -1, 0, 0, 1, 0, 0, 0, 0]) == [(1, 3), (8, 11)]
    assert middle_runs([0, 0, 1, 0]) == []


def test_middle_offset_is_a_share_of_the_level_spacing():
    # outer levels at +-0.4 V, so the spacing is 0.4 V and a 40 mV lift is 10 %
    levels = 0.4 * symbols(stream()).astype(float)
    levels[levels == 0] = 0.04
    found = judge(levels)
    assert found.offset_pct == pytest.approx(10, abs=0.01)
    assert found.ripple_pct == pytest.approx(0, abs=0.01)


def test_middle_sunk_below_centre_counts_the_same():
    levels = 0.4 * symbols(stream()).astype(float)
    levels[levels == 0] = -0.04
    assert judge(levels).offset_pct == pytest.approx(10, abs=0.01)


def test_ripple_inside_middle_runs_leaves_out_their_ends():
    code = symbols(stream())
    levels = 0.4 * code.astype(float)
    # 30 mV peak to peak inside every run, and a 100 mV step on the first bit of each run, which is left out
    for first, last in middle_runs(code):
        levels[first] = 0.1
        levels[first + 1:last + 1] = 0.015 * (-1.0) ** np.arange(last - first)
    found = judge(levels)
    assert found.ripple_pct == pytest.approx(0.03 / 0.4 * 100, abs=0.01)
    assert found.runs == len([run for run in middle_runs(code[LEAD:LEAD + JUDGED])])


def test_open_share_follows_the_edge_time():
    # adjacent-level steps only, so a sub-eye is half open from three quarters into one linear
    # ramp until a quarter into the next: P - ramp / 2 of the bit
    levels = 0.4 * symbols(stream()).astype(float)
    for ramp, share in ((0.4, 80.0), (0.2, 90.0)):
        assert judge(levels, ramp * PERIOD).open_share_pct == pytest.approx(share, abs=100 / 64 + 0.01)


def test_no_middle_run_fails():
    bits = stream()
    levels = 0.4 * symbols(np.ones_like(bits)).astype(float)
    times, volts = trapezoid(levels + 0.01 * np.sin(np.arange(len(levels))), 0.05 * PERIOD)
    with pytest.raises(ValueError):
        eye = measure(times, volts, np.ones_like(bits), PERIOD, LEAD, START, JUDGED, 8 * PERIOD)
        middle(times, volts, np.ones_like(bits), PERIOD, LEAD, START, JUDGED, eye)
