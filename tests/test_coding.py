import numpy as np

from sugrix.duobinary import decode, encode, precode, symbols
from sugrix.prbs import prbs7


def test_prbs7_period_and_weight():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_prbs7_rejects_zero_seed():
    import pytest
    with pytest.raises(ValueError):
        prbs7(10, 0)


def test_precoder_toggles_on_zero():
    assert list(precode([1, 0, 1, 1, 0, 0], start=0)) == [0, 1, 1, 1, 0, 1]


def test_encoder_levels():
    assert list(encode([1, 1, 0, 0, 1], start=0)) == [0, 1, 0, -1, 0]


def test_outer_level_decodes_as_one():
    bits = prbs7(127)
    for start in (0, 1):
        assert np.array_equal(decode(symbols(bits, start)), bits)


def test_precoder_start_only_flips_the_sign():
    bits = prbs7(60)
    assert np.array_equal(symbols(bits, 0), -symbols(bits, 1))


def test_one_toggling_precoder_decodes_inverted():
    bits = prbs7(127)
    wrong = np.cumsum(bits) % 2
    assert np.array_equal(decode(encode(wrong)), 1 - bits)
