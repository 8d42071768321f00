"""Production trim of the trip level.

One untrimmed measurement at code 4, 27 C and 5 V fixes the level. The other
codes are predicted from it with the trip-level model, fitted at the same
process corner, 27 C and 5 V without mismatch:

    predicted(code) = untrimmed + model(code) - model(4)

and the code whose prediction lies nearest 8.5 V is programmed.
"""

import math

# units of the ladder below each tap, codes 0 to 7, as drawn in amacc_trigger
TAP_UNITS = (190, 177, 166, 156, 147, 139, 132, 125)
UNTRIMMED_CODE = 4
TARGET_V = 8.5

# production conditions
PRODUCTION_TEMP = 27
PRODUCTION_VDD = 5.0


def predicted(untrimmed, levels):
    """Trip level at every code from the untrimmed level and the model's levels."""
    if not math.isfinite(untrimmed):
        raise ValueError(f"untrimmed trip level {untrimmed} is not a number")
    if len(levels) != len(TAP_UNITS):
        raise ValueError(f"{len(levels)} model levels, expected one for each of the {len(TAP_UNITS)} codes")
    if not all(math.isfinite(level) for level in levels):
        raise ValueError(f"model levels {list(levels)} are not all numbers")
    return [untrimmed + level - levels[UNTRIMMED_CODE] for level in levels]


def production_code(untrimmed, levels, target=TARGET_V):
    """The code whose predicted level lies nearest the target."""
    prediction = predicted(untrimmed, levels)
    return min(range(len(TAP_UNITS)), key=lambda code: abs(prediction[code] - target))
