"""PRBS7 pattern tests"""

import numpy as np
import pytest

from haglane.prbs import advanced, prbs7


def test_first_bits_of_default_seed():
    assert "".join(map(str, prbs7(21))) == "000000100000110000101"


def test_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64

    # visit every nonzero state
    windows = {tuple(np.roll(bits[:127], -start)[:7]) for start in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


def test_other_seed_is_a_rotation():
    reference = prbs7(254)
    other = prbs7(127, seed=0x01)
    assert any(np.array_equal(other, reference[start:start + 127]) for start in range(127))
    assert not np.array_equal(other, reference[:127])


def test_advance_per_pin():
    bits = prbs7(400)
    assert np.array_equal(advanced(bits[:200], 1), bits[11:211])
    assert np.array_equal(advanced(bits[:200], 3), bits[33:233])

    # wrap past one period
    assert np.array_equal(advanced(bits[:200], 16), bits[176 - 127:176 - 127 + 200])
    assert np.array_equal(advanced(bits[11:211], -1), bits[:200])


@pytest.mark.parametrize("count, seed", [(0, 0x7F), (-3, 0x7F), (10, 0), (10, 0x80), (10.0, 0x7F), (10, None)])
def test_prbs7_refuses_bad_arguments(count, seed):
    with pytest.raises(ValueError):
        prbs7(count, seed)


@pytest.mark.parametrize("bits", [[], [1, 0, 1], [0] * 20, [np.nan] * 10, [2] * 10, None,
                                  np.r_[prbs7(30)[:12], 1 - prbs7(30)[12], prbs7(30)[13:]]])
def test_advanced_refuses_garbled_bits(bits):
    with pytest.raises(ValueError):
        advanced(bits, 1)
