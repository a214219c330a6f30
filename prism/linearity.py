"""DNL, INL and missing codes from code transition levels, and the figure met by a count of seeds."""

import dataclasses
import math

from .transfer import CODES, MeasurementError

# Bisection leaves the two edges of a missing code equal only to rounding, so a code this narrow is missing
MISSING_WIDTH_LSB = 1e-6


@dataclasses.dataclass(frozen=True)
class Linearity:
    dnl_lsb: float     # largest |DNL| of codes 1 .. 1022
    inl_lsb: float     # largest |INL| of transitions 1 .. 1023
    missing: int       # codes of zero width

    @property
    def seed_dnl_lsb(self):
        """The DNL figure of one seed for met_by(): a seed with a missing code fails outright."""
        return math.inf if self.missing else self.dnl_lsb


def _checked(edges):
    if isinstance(edges, (str, bytes)):
        raise MeasurementError("transition levels must be numbers, not text")
    edges = list(edges)
    if len(edges) != CODES - 1:
        raise MeasurementError(f"need the level of every transition 1 .. {CODES - 1}, got {len(edges)}")
    for value in edges:
        if not _is_number(value) or not math.isfinite(value):
            raise MeasurementError(f"not a finite number: {value!r}")
    edges = [float(value) for value in edges]
    for code, (before, after) in enumerate(zip(edges, edges[1:]), start=1):
        if after < before:
            raise MeasurementError(f"code {code + 1} begins below code {code}, so the transitions do not rise")
    if edges[-1] == edges[0]:
        raise MeasurementError("every transition is at the same level, so there is no LSB")
    return edges


def _is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)) or _is_numpy_number(value)


def _is_numpy_number(value):
    kind = getattr(getattr(value, "dtype", None), "kind", None)
    return kind in ("i", "u", "f") and getattr(value, "ndim", 1) == 0


def _mean_width(edges):
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def dnl(edges):
    """DNL of each code 1 .. 1022 in LSB of the mean width of those codes, keyed by code.

    edges[i] is the input level at which code i + 1 begins, in any unit."""
    edges = _checked(edges)
    mean = _mean_width(edges)
    return {code: (edges[code] - edges[code - 1]) / mean - 1 for code in range(1, CODES - 1)}


def inl(edges):
    """INL of each transition 1 .. 1023 in LSB, keyed by the code that begins there.

    INL is positive where a code begins above the line through the first and the last transition."""
    edges = _checked(edges)
    mean = _mean_width(edges)
    return {code: (edges[code - 1] - edges[0]) / mean - (code - 1) for code in range(1, CODES)}


def linearity(edges):
    dnl_by_code, inl_by_code = dnl(edges), inl(edges)
    missing = sum(1 for value in dnl_by_code.values() if value + 1 <= MISSING_WIDTH_LSB)
    return Linearity(dnl_lsb=max(abs(value) for value in dnl_by_code.values()),
                     inl_lsb=max(abs(value) for value in inl_by_code.values()),
                     missing=missing)


def met_by(values, count):
    """The figure that count of the seeds meet: the count-th smallest value. A failed seed is given as math.inf."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise MeasurementError(f"the count of seeds must be a whole number from 1, got {count!r}")
    if isinstance(values, (str, bytes)):
        raise MeasurementError("seed figures must be numbers, not text")
    values = list(values)
    if not values:
        raise MeasurementError("no seed figures")
    for value in values:
        if not _is_number(value) or math.isnan(value):
            raise MeasurementError(f"not a number: {value!r}")
    if count > len(values):
        raise MeasurementError(f"{count} seeds cannot meet a figure when only {len(values)} were run")
    return sorted(float(value) for value in values)[count - 1]
