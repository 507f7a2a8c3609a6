# ----------------------------------------------------------------------------
# sinefit.py : least-squares sine fit with its harmonics
# ----------------------------------------------------------------------------
import math
from collections import namedtuple

import numpy as np

HARMONICS = range(2, 10)

Fit     = namedtuple("Fit", "fundamental harmonics residue")
Figures = namedtuple("Figures", "sfdr_db sndr_db thd_db")


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def as_samples(samples):
    values = np.asarray(samples)
    if values.ndim != 1 or values.size == 0:
        raise FitError(f"expected one non-empty row of samples, got shape {values.shape}")
    if values.dtype.kind not in "fiu":
        raise FitError(f"samples are not numbers ({values.dtype})")
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise FitError("a sample is not finite")
    return values


def aliased(cycles, count):
    # frequency seen at the sample instants, in cycles per record
    turn = math.fmod(cycles, count)
    return min(turn, count - turn)


def same(first, second):
    return math.isclose(first, second, rel_tol=0, abs_tol=1e-9)


# ----------------------------------------------------------------------------
# Design matrix
# ----------------------------------------------------------------------------
def orders(cycles, count):
    # A harmonic aliasing onto DC or onto the frequency of an earlier tone
    # gives a column the matrix already spans, so the later one is dropped
    # and its power stays with the earlier tone.
    kept, taken = [], [0.0]
    for order in (1, *HARMONICS):
        frequency = aliased(order * cycles, count)
        if not any(same(frequency, other) for other in taken):
            kept.append(order)
            taken.append(frequency)
    return kept


def design(cycles, count, kept):
    phase = 2 * np.pi * cycles * np.arange(count) / count
    columns, owners = [np.ones(count)], [0]
    for order in kept:
        columns.append(np.cos(order * phase))
        owners.append(order)

        # the sine of a tone at Nyquist is zero at every sample
        if not same(aliased(order * cycles, count), count / 2):
            columns.append(np.sin(order * phase))
            owners.append(order)
    return np.column_stack(columns), np.array(owners)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def amplitude(coefficients):
    # A tone at Nyquist keeps only its cosine, whose coefficient is the rms
    # of its samples, so it is scaled by sqrt(2) to carry power a^2/2 like
    # every other tone.
    if coefficients.size == 1:
        return math.sqrt(2) * abs(float(coefficients[0]))
    return math.hypot(*coefficients)


def fit(samples, cycles, trend=False):
    values = as_samples(samples)
    count = values.size
    if isinstance(cycles, bool) or not isinstance(cycles, (int, float, np.integer, np.floating)):
        raise FitError(f"cycles must be a number, not {cycles!r}")
    if not 0 < 2 * cycles < count:
        raise FitError(f"{cycles} cycles is not between 0 and half of {count} samples")

    kept = orders(cycles, count)
    matrix, owners = design(cycles, count, kept)

    # a straight line across the record, removed with DC from the residue
    if trend:
        matrix = np.column_stack([matrix, np.linspace(-1, 1, count)])
        owners = np.append(owners, -1)
    if count < matrix.shape[1]:
        raise FitError(f"{count} samples for {matrix.shape[1]} unknowns")
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError(f"design matrix of rank {rank} for {matrix.shape[1]} unknowns")

    # residue after DC and the fundamental
    carrier = owners <= 1
    residue = values - matrix[:, carrier] @ coefficients[carrier]
    amplitudes = {order: amplitude(coefficients[owners == order]) for order in kept}
    return Fit(amplitudes.pop(1), amplitudes, math.sqrt(np.mean(residue ** 2)))


def figures(result):
    harmonic = np.array(list(result.harmonics.values()))
    if harmonic.size == 0 or harmonic.max() == 0 or result.residue == 0:
        raise FitError("no harmonic or residue left, the figures are undefined")
    return Figures(20 * math.log10(result.fundamental / harmonic.max()),
                   10 * math.log10(result.fundamental ** 2 / 2 / result.residue ** 2),
                   10 * math.log10(np.sum(harmonic ** 2) / result.fundamental ** 2))
