"""Production trim of the trip level.

The trip level follows V_trip = I_t (R_lim + R_ladder) + N V_SG(I_t), with
I_t = V_set / R_tap(code). Across codes only R_tap moves, so relative to code 4

    V(code) - V(4) = V_R (r - 1) + N S ln r,    r = R_tap(4) / R_tap(code)

where V_R is the resistive share at code 4 and S is dV_SG / d ln I of one
diode. One untrimmed measurement at code 4 fixes the offset.
"""

import math

# units of the ladder below each tap, codes 0 to 7, as drawn in amacc_trigger
TAP_UNITS = (191, 176, 163, 152, 142, 133, 125, 118)
UNTRIMMED_CODE = 4
TARGET_V = 8.5

# design values at tt, 27 C: resistive share at code 4, diodes, slope of one diode
RESISTIVE_V = 1.78
DIODES = 4
SLOPE_V = 0.426


def shift(code, resistive=RESISTIVE_V, diodes=DIODES, slope=SLOPE_V):
    """Trip level at code minus the level at the untrimmed code."""
    if code not in range(len(TAP_UNITS)):
        raise ValueError(f"trim code {code} is outside 0 to {len(TAP_UNITS) - 1}")
    ratio = TAP_UNITS[UNTRIMMED_CODE] / TAP_UNITS[code]
    return resistive * (ratio - 1) + diodes * slope * math.log(ratio)


def production_code(untrimmed, target=TARGET_V, **design):
    """The code whose predicted level lies nearest the target."""
    if not math.isfinite(untrimmed):
        raise ValueError(f"untrimmed trip level {untrimmed} is not a number")
    predicted = [untrimmed + shift(code, **design) for code in range(len(TAP_UNITS))]
    return min(range(len(TAP_UNITS)), key=lambda code: abs(predicted[code] - target))
