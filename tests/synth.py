"""Synthetic waves for the measurement tests and their case generators."""
import numpy as np


def wave(t, toggles, start=0.0, vdd=0.7, ramp=4e-12):
    """Level 0 or vdd from start, flipping at each toggle time with a linear ramp whose vdd/2
    crossing is at the toggle."""
    v = np.full(len(t), start)
    level = start
    for at in sorted(toggles):
        new = vdd - level
        frac = np.clip((t - (at - ramp / 2)) / ramp, 0, 1)
        v = np.where(t >= at - ramp / 2, level + (new - level) * frac, v)
        level = new
    return v
