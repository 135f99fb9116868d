# ---------------------------------------------------------------------------
# corners.py
# Worst corner of a figure against its limit
# ---------------------------------------------------------------------------

import math


def margin(value: float, limit_min=None, limit_max=None) -> float:
    """Distance inside the limit, negative outside; the nearer edge of a window counts."""
    margins = []
    if limit_min is not None:
        margins.append(value - limit_min)
    if limit_max is not None:
        margins.append(limit_max - value)
    if not margins:
        raise ValueError("no limit given")
    return min(margins)


def worst(values: dict[str, float], limit_min=None, limit_max=None) -> tuple[str, float]:
    """Corner with the smallest margin to the limit, and its value.

    Against a lone maximum this is the largest value, against a lone minimum
    the smallest. Equal margins go to the first corner name in sorted order,
    so the pick never depends on the order of the dictionary.
    """
    if limit_min is None and limit_max is None:
        raise ValueError("no limit given")
    for label, limit in (("minimum", limit_min), ("maximum", limit_max)):
        if limit is not None and not math.isfinite(limit):
            raise ValueError(f"{label} limit is {limit}")
    if limit_min is not None and limit_max is not None and limit_min > limit_max:
        raise ValueError(f"minimum limit {limit_min} is above maximum limit {limit_max}")
    if not values:
        raise ValueError("no corner values given")

    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"corner {name} has value {value}")
    name = min(sorted(values), key=lambda corner: margin(values[corner], limit_min, limit_max))
    return name, float(values[name])
