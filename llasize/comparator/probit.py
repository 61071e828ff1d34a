# Error-function fit of a comparator S-curve

import math
from dataclasses import dataclass

from llasize import LlasizeError


class FitError(LlasizeError):
    """An S-curve that cannot be fitted."""


@dataclass
class Fit:
    centre: float
    sigma: float
    centre_error: float
    sigma_error: float
    iterations: int


def phi(z):
    return 0.5 * math.erfc(-z / math.sqrt(2.0))


def density(z):
    return math.exp(-0.5 * z * z) / math.sqrt(2.0 * math.pi)


def crosses_half(levels, ones, counts):
    """True when the fraction of ones is below one half at some level and above it at another."""
    fractions = [one / count for one, count in zip(ones, counts)]
    return any(f < 0.5 for f in fractions) and any(f > 0.5 for f in fractions)


def log_likelihood(levels, ones, counts, centre, sigma):
    total = 0.0
    for x, k, n in zip(levels, ones, counts):
        p = min(max(phi((x - centre) / sigma), 1e-300), 1.0 - 1e-16)
        total += k * math.log(p) + (n - k) * math.log(1.0 - p)
    return total


def fisher(levels, counts, centre, sigma):
    """Expected information matrix of (centre, sigma)."""
    a = b = c = 0.0
    for x, n in zip(levels, counts):
        z = (x - centre) / sigma
        p = min(max(phi(z), 1e-300), 1.0 - 1e-16)
        weight = n * density(z) ** 2 / (p * (1.0 - p)) / sigma**2
        a += weight
        b += weight * z
        c += weight * z * z
    return a, b, c


def fit(levels, ones, counts, max_iterations=100, tolerance=1e-9):
    """Maximum-likelihood probit fit of the fraction of ones against the level.

    Returns the 50% level, sigma and their standard errors from the expected information.
    Raises FitError unless the curve crosses 50% and the fit converges to a positive sigma.
    """
    if not (len(levels) == len(ones) == len(counts)) or len(levels) < 3:
        raise FitError(f"an S-curve needs three or more levels with a count each, got {len(levels)} levels")
    if any(n <= 0 or k < 0 or k > n for k, n in zip(ones, counts)):
        raise FitError("an S-curve level has a count of zero or a number of ones outside 0 to its count")
    if not crosses_half(levels, ones, counts):
        raise FitError("the S-curve never crosses 50%")

    # Start from the levels nearest to the crossing
    order = sorted(range(len(levels)), key=lambda i: levels[i])
    span = levels[order[-1]] - levels[order[0]]
    centre = sum(levels) / len(levels)
    sigma = span / 4.0 if span > 0 else 1.0

    # Fisher scoring with step halving on the log-likelihood
    current = log_likelihood(levels, ones, counts, centre, sigma)
    for iteration in range(1, max_iterations + 1):
        grad_centre = grad_sigma = 0.0
        for x, k, n in zip(levels, ones, counts):
            z = (x - centre) / sigma
            p = min(max(phi(z), 1e-300), 1.0 - 1e-16)
            score = (k - n * p) * density(z) / (p * (1.0 - p))
            grad_centre -= score / sigma
            grad_sigma -= score * z / sigma
        a, b, c = fisher(levels, counts, centre, sigma)
        det = a * c - b * b
        if det <= 0:
            raise FitError("the S-curve fit has a singular information matrix")
        step_centre = (c * grad_centre - b * grad_sigma) / det
        step_sigma = (a * grad_sigma - b * grad_centre) / det
        scale = 1.0
        while scale > 1e-6:
            trial_sigma = sigma + scale * step_sigma
            if trial_sigma > 0:
                trial = log_likelihood(levels, ones, counts, centre + scale * step_centre, trial_sigma)
                if trial >= current - 1e-12:
                    break
            scale /= 2.0
        else:
            raise FitError("the S-curve fit found no step that raises the likelihood")
        centre += scale * step_centre
        sigma += scale * step_sigma
        current = log_likelihood(levels, ones, counts, centre, sigma)
        if abs(scale * step_centre) < tolerance * max(sigma, 1e-30) and abs(scale * step_sigma) < tolerance * sigma:
            a, b, c = fisher(levels, counts, centre, sigma)
            det = a * c - b * b
            if det <= 0 or not (sigma > 0 and sigma < 10 * max(span, 1e-30)):
                raise FitError(f"the S-curve fit ended at sigma {sigma:g}, outside the levels' span")
            return Fit(centre, sigma, math.sqrt(c / det), math.sqrt(a / det), iteration)
    raise FitError(f"the S-curve fit did not converge in {max_iterations} iterations")
