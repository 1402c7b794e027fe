"""ISI and crosstalk densities for random data"""

from typing import NamedTuple

import numpy as np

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


def isi(record, ui, phase, step=BIN_V):
    """Main cursor and the density of every other cursor of the victim sampled at a phase."""
    found = cursors(record, ui, phase)
    others = np.delete(found.values, found.main)
    return float(found.values[found.main]), random_bits(others, step)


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

