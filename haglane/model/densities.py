"""ISI and crosstalk densities for random data"""

from functools import lru_cache
from typing import NamedTuple

import numpy as np

from haglane.model import runs
from haglane.model.pulse import cursors

BIN_V = 0.1e-3


class Density(NamedTuple):
    """Probability mass on a voltage grid: mass[i] at (origin + i) step."""

    origin: int
    step: float
    mass: np.ndarray

    @property
    def values(self):
        return self.step * (self.origin + np.arange(self.mass.size))


def _grid_shifts(values, step):
    """Cursor values in whole bins, rounded so that running sums of the largest same-signed ones stay exact.

    Each such sum lands within half a bin. Rounding each cursor on its own could put the
    all-ones extreme, which sets the 1e-16 tail, one bin out for every cursor.
    """
    shifts = np.zeros(values.size, dtype=int)
    for sign in (1, -1):
        chosen = np.flatnonzero(sign * values > 0)
        ordered = chosen[np.argsort(-np.abs(values[chosen]), kind="stable")]
        totals = np.round(np.cumsum(values[ordered]) / step).astype(int)
        shifts[ordered] = np.diff(totals, prepend=0)
    return shifts


def random_bits(values, step=BIN_V):
    """Density of the sum of values[k] b_k over independent, equally likely bits b_k of 0 and 1."""
    values = np.asarray(values, dtype=float)
    if not step > 0:
        raise ValueError(f"the bin must be positive, not {step!r}")
    shifts = _grid_shifts(values, step)
    lowest = int(shifts[shifts < 0].sum())
    mass = np.zeros(int(np.abs(shifts).sum()) + 1)
    mass[-lowest] = 1.0

    # convolve the two-point distributions
    for shift in shifts[shifts != 0]:
        moved = np.zeros_like(mass)
        if shift > 0:
            moved[shift:] = mass[:-shift]
        else:
            moved[:shift] = mass[-shift:]
        mass = 0.5 * (mass + moved)
    return Density(lowest, step, mass)


@lru_cache(maxsize=8)
def _patterns(count):
    """Every pattern of count bits, one a row, and the marks of its falls after a lone one and after longer runs."""
    patterns = (np.arange(2 ** count)[:, None] >> np.arange(count)[None, :]) & 1
    return patterns, runs.falls(patterns)


def _binned(levels, mass, step):
    """Density of levels, each split between its two nearest bins so that the mean is kept."""
    position = levels / step
    lowest = int(np.floor(position.min()))
    index = np.floor(position).astype(int) - lowest
    part = position - np.floor(position)
    size = int(index.max()) + 2
    weights = np.bincount(index, mass * (1 - part), size) + np.bincount(index + 1, mass * part, size)
    return Density(lowest, step, weights)


def _by_age(found, newest, oldest):
    """Cursors from bits launched newest UIs after the sampled one to bits oldest UIs before it, oldest first."""
    values = np.zeros(newest + oldest + 1)
    ages = np.arange(found.values.size) - found.main
    inside = (ages >= -newest) & (ages <= oldest)
    values[oldest - ages[inside]] = found.values[inside]
    return values


def victim(responses, ui, phase, step=BIN_V):
    """Densities of the victim's level at a phase for random data, given a sent one and a sent zero.

    A fall's correction depends on the bits before it, so the bits the corrections reach are
    taken in every pattern, with the two before the oldest that decide the kind of its fall. Bits
    older than that enter through the pulse alone, as independent cursors. The oldest corrections
    are left out as long as together they stay below half a bin.
    """
    pulse, *falls = [cursors(record, ui, phase) for record in responses]
    newest = max(found.main for found in (pulse, *falls))
    oldest = max(found.values.size - 1 - found.main for found in (pulse, *falls))
    corrections = np.max([np.abs(_by_age(found, newest, oldest)) for found in falls], axis=0)

    # keep the ages whose corrections matter, and the sent bit's
    dropped = np.cumsum(corrections)
    reach = max(oldest - int(np.searchsorted(dropped, 0.5 * step, side="right")), 0)
    history = runs.FALL_HISTORY
    count = history + reach + newest + 1
    patterns, marked = _patterns(count)
    levels = patterns @ _by_age(pulse, newest, reach + history)
    for found, marks in zip(falls, marked):
        levels = levels + marks @ np.concatenate((np.zeros(history), _by_age(found, newest, reach)))

    # split by the sent bit, then add the older bits
    older = _by_age(pulse, newest, oldest)[:max(oldest - reach - history, 0)]
    sent = patterns[:, history + reach] == 1
    mass = np.full(levels.size, 2.0 / levels.size)
    rest = random_bits(older, step)
    return (combined(_binned(levels[sent], mass[sent], step), rest),
            combined(_binned(levels[~sent], mass[~sent], step), rest))


def crosstalk(record, ui, phase, offset=0.0, step=BIN_V):
    """Density of a neighbour's crosstalk at the victim's phase, the neighbour arriving offset late."""
    return random_bits(cursors(record, ui, phase, offset).values, step)


def combined(*densities):
    """Density of the sum of independent densities on one grid."""
    if not densities:
        raise ValueError("no density to combine")
    step = densities[0].step
    if any(density.step != step for density in densities):
        raise ValueError("the densities lie on different grids")
    origin = 0
    mass = np.ones(1)
    for density in sorted(densities, key=lambda item: -item.mass.size):
        mass = np.convolve(mass, density.mass)
        origin += density.origin
    return Density(origin, step, mass)

