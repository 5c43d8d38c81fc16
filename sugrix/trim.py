"""DC trim of the modulation code, under hold, from the arms' held levels."""

import numpy as np

BIAS_STEP = 0.4e-3
STANDING = 0.05e-3
# aim 1 % under 1.6 Vpp, so the range floor stays half a step below 420 mV with a 3.6 % mod step
TARGET_SWING = 1.585


def levels_from_bits(measured):
    """Held levels at every mod code from those at code 0 and at each single bit.

    measured maps the codes 0, 1, 2, 4 and 8 to their levels. The DAC's bits are separate
    binary-weighted cells, so each code's level is code 0's plus the steps of its bits.
    """
    zero = np.asarray(measured[0], dtype=float)
    steps = [np.asarray(measured[1 << bit], dtype=float) - zero for bit in range(4)]
    return np.array([zero + sum(steps[bit] for bit in range(4) if (code >> bit) & 1) for code in range(16)])


def step_transresistance(level_low_code, level_high_code, low_code, high_code):
    """Volts of one arm's held level per ampere of nominal bias current, from two bias codes.

    This is not the back-termination. The DAC's current follows rppd while Rbt is rsil, so the
    figure reads well under Rbt when hot. The swing estimate divides by it and multiplies by it
    again, so the trim does not depend on that.
    """
    if high_code <= low_code:
        raise ValueError("the second bias code must be the higher one")
    return (level_low_code - level_high_code) / (BIAS_STEP * (high_code - low_code))


def modulation_currents(vcc, held_levels, transresistance, bias_code):
    """Imod at each mod code in nominal DAC amperes: the held arm carries Imod/2 plus its bias current."""
    bias = STANDING + BIAS_STEP * bias_code
    return 2 * ((vcc - np.asarray(held_levels, dtype=float)) / transresistance - bias)


def choose(vcc, arms, bias_code, target=TARGET_SWING):
    """The mod code whose estimated swing is nearest the target, and the swings of every code.

    arms holds, for each output, (step transresistance, held levels at mod codes 0..15 with that
    bias code). The differential swing is the sum of both arms' transresistance x Imod.
    """
    swings = sum(scale * modulation_currents(vcc, levels, scale, bias_code) for scale, levels in arms)
    swings = swings * 2 / len(arms)
    return int(np.argmin(np.abs(swings - target))), swings


def searched_code(level_at_zero, step, vcc, target_mv, top=31):
    """Code the search settles on: the highest whose level is still above vcc - target."""
    room = level_at_zero - (vcc - target_mv / 1000)
    return int(min(top, max(0, np.floor(room / step))))
