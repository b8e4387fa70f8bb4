"""Numbers read from tool output, where a garbled or infinite value stops the reader, and the ends of a spread."""

import math
import statistics


def finite(text, what, error):
    """The float of text; anything that is not a finite number raises error, named by what."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise error(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{what}: {text!r} is not finite")
    return value


def three_sigma_ends(samples):
    """Mean - 3 sigma and mean + 3 sigma, with the sample standard deviation (n - 1) as signoff takes it."""
    mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
    return mean - 3 * sigma, mean + 3 * sigma


def worse_end(ends):
    """Of the two ends of a two-sided figure, the one of larger magnitude, which a row on the magnitude
    judges; the upper one where both are alike."""
    low, high = sorted(ends)
    return low if abs(low) > abs(high) else high
