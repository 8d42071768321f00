"""Production trim of the trip level.

The trip level follows V_trip = I_t (R_lim + R_ladder) + N V_SG(I_t), with
I_t = V_set / R_tap(code). The diodes run in strong inversion, where
V_SG = V_T + V_ov sqrt(I / I_t4). Across codes only R_tap moves, so relative
to code 4

    V(code) - V(4) = V_R (r - 1) + N V_ov (sqrt(r) - 1),    r = R_tap(4) / R_tap(code)

where V_R is the resistive share and V_ov the overdrive of one diode, both at
code 4. One untrimmed measurement at code 4 fixes the offset.
"""

import math

# units of the ladder below each tap, codes 0 to 7, as drawn in amacc_trigger
TAP_UNITS = (191, 176, 163, 152, 142, 133, 125, 118)
UNTRIMMED_CODE = 4
TARGET_V = 8.5

# design values at tt and 27 C, code 4: 1.28 uA through 206 units of 6.75 kohm
RESISTIVE_V = 1.78
DIODES = 4
OVERDRIVE_V = 0.81


def shift(code, resistive=RESISTIVE_V, diodes=DIODES, overdrive=OVERDRIVE_V):
    """Trip level at code minus the level at the untrimmed code."""
    if code not in range(len(TAP_UNITS)):
        raise ValueError(f"trim code {code} is outside 0 to {len(TAP_UNITS) - 1}")
    ratio = TAP_UNITS[UNTRIMMED_CODE] / TAP_UNITS[code]
    return resistive * (ratio - 1) + diodes * overdrive * (math.sqrt(ratio) - 1)


def production_code(untrimmed, target=TARGET_V, **design):
    """The code whose predicted level lies nearest the target."""
    if not math.isfinite(untrimmed):
        raise ValueError(f"untrimmed trip level {untrimmed} is not a number")
    predicted = [untrimmed + shift(code, **design) for code in range(len(TAP_UNITS))]
    return min(range(len(TAP_UNITS)), key=lambda code: abs(predicted[code] - target))
