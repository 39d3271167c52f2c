# ------------------------------------------------------------------------------
# corners.py    worst-case corner selection
# ------------------------------------------------------------------------------

import math


def _checked(values):
    if not values:
        raise ValueError("no corners given")
    for key, value in values.items():
        if value is None or math.isnan(value):
            raise ValueError(f"corner '{key}' has no valid value ({value})")
    return values


def worst(values, direction):
    """Corner with the smallest ("min") or largest ("max") value."""
    values = _checked(values)
    if direction not in ("min", "max"):
        raise ValueError(f"direction must be 'min' or 'max', got '{direction}'")
    sign = 1.0 if direction == "min" else -1.0

    # Strict comparison keeps the first corner on a tie
    items = iter(values.items())
    best_key, best_value = next(items)
    for key, value in items:
        if sign * value < sign * best_value:
            best_key, best_value = key, value
    return best_key, best_value


def worst_margin(values, minimum=None, maximum=None):
    """Corner with the least margin to the one bound given."""
    if (minimum is None) == (maximum is None):
        raise ValueError("give exactly one of minimum and maximum")
    bound = minimum if minimum is not None else maximum
    if math.isnan(bound):
        raise ValueError("bound is NaN")
    values = _checked(values)
    if minimum is not None:
        margins = {key: value - minimum for key, value in values.items()}
    else:
        margins = {key: maximum - value for key, value in values.items()}
    return worst(margins, "min")
