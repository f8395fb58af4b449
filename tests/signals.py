"""Signals with known answers for the measurement tests."""
import numpy as np

STEP = 0.25e-12
LOBE_WIDTHS = [60e-12] + [120e-12] * 6 + [60e-12]


def wavelet(first_negative=True, heights=None, start=200e-12, length=1.6e-9, edge=10e-12):
    """The eight-lobe burst with trapezoid lobes of the given heights."""
    heights = heights if heights is not None else [0.5] * 8
    time = np.arange(0.0, length, STEP)
    value = np.zeros_like(time)
    sign = -1.0 if first_negative else 1.0
    at = start
    for width, height in zip(LOBE_WIDTHS, heights):
        rise = np.clip((time - at) / edge, 0, 1)
        fall = np.clip((at + width - time) / edge, 0, 1)
        value += sign * height * np.minimum(rise, fall)
        sign = -sign
        at += width
    return time, value


def gaussian_tone(sigma=200e-12, frequency=4.0e9, centre=1.0e-9, length=2.0e-9):
    time = np.arange(0.0, length, STEP)
    envelope = np.exp(-((time - centre) ** 2) / (2 * sigma ** 2))
    return time, envelope * np.cos(2 * np.pi * frequency * (time - centre))
