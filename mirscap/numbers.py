"""Numbers read from tool output, where a garbled or infinite value stops the reader."""

import math


def finite(text, what, error):
    """The float of text; anything that is not a finite number raises error, named by what."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise error(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{what}: {text!r} is not finite")
    return value
