import numpy as np
import pytest

from sugrix import trim


def held(vcc, rbt, imod, bias_code):
    return vcc - rbt * (imod / 2 + trim.STANDING + trim.BIAS_STEP * bias_code)


def dac(code):
    return 10.5e-3 + 0.7e-3 * code


def arm(vcc, rbt, bias_code=0):
    levels = [held(vcc, rbt, dac(code), bias_code) for code in range(16)]
    low, high = held(vcc, rbt, dac(8), 0), held(vcc, rbt, dac(8), 31)
    return trim.step_transresistance(low, high, 0, 31), levels


def test_step_transresistance_from_two_codes():
    assert trim.step_transresistance(3.0, 3.0 - 31 * 0.4e-3 * 50, 0, 31) == pytest.approx(50)


def test_step_transresistance_rejects_codes_out_of_order():
    with pytest.raises(ValueError):
        trim.step_transresistance(3.0, 2.5, 31, 0)


@pytest.mark.parametrize("vcc, rbt, code", [(3.3, 50.0, 8), (3.135, 70.0, 1), (3.465, 39.4, 14)])
def test_code_nearest_1v6(vcc, rbt, code):
    chosen, swings = trim.choose(vcc, [arm(vcc, rbt), arm(vcc, rbt)], 0)
    assert swings == pytest.approx([2 * rbt * dac(step) for step in range(16)])
    assert chosen == code


def test_unequal_arms_add_their_swings():
    chosen, swings = trim.choose(3.3, [arm(3.3, 45.0), arm(3.3, 55.0)], 0)
    assert swings[8] == pytest.approx((45 + 55) * dac(8))
    assert chosen == int(np.argmin([abs((45 + 55) * dac(step) - trim.TARGET_SWING) for step in range(16)]))


@pytest.mark.parametrize("target, code", [(420, 0), (448, 1), (447.9, 0), (660, 8), (900, 17), (2000, 31)])
def test_searched_code_stays_above_the_target(target, code):
    # held level 3.3 - 0.42 V at code 0, 28 mV a step
    assert trim.searched_code(3.3 - 0.42, 0.028, 3.3, target) == code


def test_single_bits_add_up_to_every_code():
    levels = [held(3.3, 50.0, dac(code), 0) for code in range(16)]
    measured = {code: (levels[code], levels[code] - 0.01) for code in (0, 1, 2, 4, 8)}
    table = trim.levels_from_bits(measured)
    assert table.shape == (16, 2)
    assert table[:, 0] == pytest.approx(levels)
    assert table[:, 1] == pytest.approx(np.array(levels) - 0.01)


def test_single_bit_trim_picks_the_full_sweeps_code():
    _, full = arm(3.135, 70.0)
    table = trim.levels_from_bits({code: full[code] for code in (0, 1, 2, 4, 8)})
    rbt = 70.0
    assert trim.choose(3.135, [(rbt, list(table)), (rbt, list(table))], 0)[0] == trim.choose(3.135, [(rbt, full), (rbt, full)], 0)[0]
