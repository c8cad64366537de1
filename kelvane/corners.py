import math


def worst(values, sense):
    # the worst corner is the one nearest its limit: lowest for a minimum, highest for
    # a maximum
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    if not values:
        raise ValueError("no corner results")
    for corner, value in values.items():
        if math.isnan(value):
            raise ValueError(f"corner {corner} result is NaN")
    pick = min if sense == "min" else max
    corner = pick(values, key=values.get)
    return corner, values[corner]
