import json
from pathlib import Path

import numpy as np
import pytest

from sugrix.eye import WaveformError, best_phase, measure, openings, read_waveform, three_levels
from sugrix.prbs import prbs7

CASES = Path(__file__).resolve().parent / "cases"
TABLE = json.loads((CASES / "cases.json").read_text())


def stream():
    return np.concatenate((prbs7(TABLE["lead"], 0x35), prbs7(TABLE["judged"] + 8)))


def judge(name):
    times, volts = read_waveform(CASES / f"{name}.txt")
    period = TABLE["period"]
    return measure(times, volts, stream(), period, TABLE["lead"], TABLE["start"], TABLE["judged"], 8 * period)


@pytest.mark.parametrize("name", sorted(TABLE["cases"]))
def test_known_openings(name):
    known, found = TABLE["cases"][name], judge(name)
    assert found.upper_pct == pytest.approx(known["upper_pct"], abs=0.05)
    assert found.lower_pct == pytest.approx(known["lower_pct"], abs=0.05)
    assert found.swing == pytest.approx(known["swing"], abs=1e-4)
    assert found.errors == known["errors"]
    assert found.bits == TABLE["judged"]


def test_reversed_levels_swap_the_sub_eyes():
    plain, reversed_ = judge("upper70_lower40"), judge("upper70_lower40_reversed")
    assert reversed_.upper_pct == pytest.approx(plain.lower_pct, abs=0.05)
    assert reversed_.lower_pct == pytest.approx(plain.upper_pct, abs=0.05)
    assert reversed_.upper_pct < 50 < reversed_.lower_pct


def test_delay_is_found_inside_the_designed_bit():
    delay = judge("clean").delay / TABLE["period"]
    designed = TABLE["delay"] / TABLE["period"]
    assert abs(delay - designed) <= 0.5


def test_clean_crossings_sit_midway():
    assert judge("clean").crossing_pct == pytest.approx(0, abs=0.5)


def test_missing_file_fails():
    with pytest.raises(WaveformError, match="no such waveform file"):
        read_waveform(CASES / "absent.txt")


def test_garbled_file_fails():
    with pytest.raises(WaveformError, match="garbled.txt:4: expected two numbers"):
        read_waveform(CASES / "garbled.txt")


def test_openings_halved_spacing_doubles_opening():
    expected = np.array([1, 0, -1, 1, 0, -1])
    upper, lower, _ = openings(np.array([1.0, 0.2, -0.6, 1.0, 0.0, -1.0]), expected)
    # upper: (1.0 - 0.2) / (1.0 - 0.1); lower: (0.0 - (-0.6)) / (0.1 - (-0.8))
    assert upper == pytest.approx(0.8 / 0.9 * 100)
    assert lower == pytest.approx(0.6 / 0.9 * 100)


def test_openings_use_least_of_upper_and_greatest_of_lower():
    expected = np.array([1, 1, 0, 0, -1, -1])
    upper, lower, _ = openings(np.array([1.0, 0.6, 0.1, -0.1, -0.9, -1.1]), expected)
    assert upper == pytest.approx((0.6 - 0.1) / (0.8 - 0.0) * 100)
    assert lower == pytest.approx((-0.1 - -0.9) / (0.0 - -1.0) * 100)


@pytest.mark.parametrize("upper, lower, best", [
    ([30, 80, 60], [70, 40, 55], 2),
    ([70, 40, 55], [30, 80, 60], 2),
    ([90, 20], [10, 95], 1),
    ([10, 95], [90, 20], 1),
])
def test_phase_that_opens_the_worse_eye(upper, lower, best):
    assert best_phase(upper, lower) == best


def test_three_levels_finds_unequal_clusters():
    samples = np.concatenate((np.full(5, -0.7), np.full(20, 0.05), np.full(9, 0.9)))
    assert three_levels(samples) == pytest.approx([-0.7, 0.05, 0.9])


def test_precoder_toggling_on_ones_is_counted_as_errors():
    # the output of a precoder that toggles on a 1 bit: clean levels in the wrong places
    from sugrix.duobinary import encode
    bits = stream()
    period, start = TABLE["period"], TABLE["start"]
    levels = 0.8 * encode(np.cumsum(bits) % 2)
    centres = start + np.arange(len(bits)) * period + 0.5 * period
    times = np.ravel(np.column_stack((centres - 0.49 * period, centres + 0.49 * period)))
    volts = np.repeat(levels, 2)
    found = measure(np.concatenate(([0.0], times)), np.concatenate(([volts[0]], volts)), bits, period,
                    TABLE["lead"], start, TABLE["judged"], 8 * period)
    assert found.errors > TABLE["judged"] // 4
    assert min(found.upper_pct, found.lower_pct) < 0


def test_levels_out_of_order_count_as_shut():
    expected = np.array([1, 1, 0, 0, -1, -1])
    upper, lower, _ = openings(np.array([0.1, 0.2, 0.5, 0.6, -0.5, -0.4]), expected)
    assert upper < -100
    assert lower > 0
