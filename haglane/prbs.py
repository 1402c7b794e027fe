"""PRBS7 patterns"""

from numbers import Integral

import numpy as np

PERIOD = 127
DEGREE = 7
ADVANCE_PER_PIN = 11


def _count(value, name, smallest):
    if isinstance(value, bool) or not isinstance(value, Integral) or value < smallest:
        raise ValueError(f"{name} must be an integer of at least {smallest}, not {value!r}")
    return int(value)


def _extend(history, count):
    """Continue b[n] = b[n-6] ^ b[n-7] for count bits after the given history (oldest first)."""
    bits = np.zeros(len(history) + count, dtype=np.int8)
    bits[:len(history)] = history
    for index in range(len(history), len(bits)):
        bits[index] = bits[index - 6] ^ bits[index - 7]
    return bits[len(history):]


def prbs7(count, seed=0x7F):
    """The first count bits of the x^7 + x^6 + 1 sequence, as an int8 array of 0 and 1.

    The seed holds the seven bits before the first one, the newest in bit 0, as in a
    Fibonacci register that shifts left and outputs its new bit. The default seed gives
    0000001 0000011 ...
    """
    count = _count(count, "count", 1)
    seed = _count(seed, "seed", 1)
    if seed > PERIOD:
        raise ValueError(f"seed must fit in {DEGREE} bits, not {seed:#x}")
    history = [(seed >> shift) & 1 for shift in reversed(range(DEGREE))]
    return _extend(history, count)


def advanced(bits, pin):
    """The same PRBS7 run ADVANCE_PER_PIN * pin bits later, one bit out for every bit in.

    Pin k's bit n is pin 0's bit n + 11 k, which is how every pin's pattern is offset.
    bits must follow the recurrence and hold at least seven bits, or ValueError is raised.
    """
    try:
        bits = np.asarray(bits, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"bits are not numbers: {error}") from None
    if bits.ndim != 1 or len(bits) < DEGREE:
        raise ValueError(f"need at least {DEGREE} bits, got shape {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must all be 0 or 1")
    bits = bits.astype(np.int8)
    if not bits[:DEGREE].any():
        raise ValueError("seven zeros in a row are not PRBS7")
    if np.any(bits[DEGREE:] != bits[1:-6] ^ bits[:-DEGREE]):
        raise ValueError("bits do not follow x^7 + x^6 + 1")
    if isinstance(pin, bool) or not isinstance(pin, Integral):
        raise ValueError(f"pin must be an integer, not {pin!r}")

    # rerun from the first seven bits
    step = ADVANCE_PER_PIN * int(pin) % PERIOD
    longer = np.concatenate((bits[:DEGREE], _extend(bits[:DEGREE], len(bits) - DEGREE + step)))
    return longer[step:step + len(bits)]
