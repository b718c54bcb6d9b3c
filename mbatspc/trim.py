"""The pump trim rule, as the controller applies it to its gain count."""

FREF = 250e6
CYCLES = 512             # reference cycles counted at each of vlo and vhi
TARGET = 1044            # (10 + code) * D at nominal Kvco/N = 1.7e8 Hz/V and VDD = 0.7 V
CODES = range(16)
TAPS = (0.25 / 0.70, 0.45 / 0.70)    # vlo and vhi as fractions of VDD


def gain_count(kvco_hz_per_v, ratio, vdd):
    """D, the count difference the controller would read for a ring of this gain."""
    if kvco_hz_per_v <= 0 or ratio <= 0 or vdd <= 0:
        raise ValueError(f"gain {kvco_hz_per_v}, ratio {ratio} and vdd {vdd} must be positive")
    span = (TAPS[1] - TAPS[0]) * vdd
    return CYCLES * kvco_hz_per_v * span / (ratio * FREF)


def code_for(count):
    """The code that brings (10 + code) * D nearest TARGET; the lower code wins a tie."""
    if count <= 0:
        raise ValueError(f"gain count {count} must be positive")
    return min(CODES, key=lambda code: (abs((10 + code) * count - TARGET), code))


def code_for_gain(kvco_hz_per_v, ratio, vdd):
    return code_for(gain_count(kvco_hz_per_v, ratio, vdd))
