# ---------------------------------------------------------------------------
# reference.py
# Bias resistor and the reference current's band
# ---------------------------------------------------------------------------

# bias resistor, rppd w 1 um l 19 um, nominal
R_BIAS = 4.98e3

# The final reference current must lie in this band around its designed
# 21 uA. A bias left in its zero state settles at its leakage, so outside
# the band it has not started, and a settling time read from it would be
# short and pass.
I_REF_MIN = 10e-6
I_REF_MAX = 40e-6


def in_band(current: float) -> bool:
    return I_REF_MIN < current < I_REF_MAX
