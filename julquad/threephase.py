# ============================================================================
# threephase.py  conversion gain from three RF phase steps
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from julquad.records import RecordError, mean, phasor

STEP = 2.0 * math.pi / 3.0


@dataclass
class ThreePhase:
    amplitude: float      # IF amplitude A, V
    phase: float          # theta, rad
    offset: float         # V_off, V
    pin_amplitude: float  # RF pin amplitude at fLO, V
    pin_leak: float       # LO at the RF pins, V

    @property
    def gain(self):
        return self.amplitude / self.pin_amplitude

    @property
    def gain_db(self):
        return 20.0 * math.log10(self.gain)


def check_order(order):
    if order not in (1, -1):
        raise RecordError(f"phase order must be +1 or -1, got {order}")


def solve(levels, order=1):
    """Solve V_k = A cos(theta + k order 120 deg) + V_off for A, theta, V_off.

    order is +1 when each step advances the RF phase by 120 degrees and -1
    when it retards it.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (3,):
        raise RecordError(f"three levels are needed, got {levels.shape}")
    check_order(order)
    offset = levels.mean()
    steps = np.exp(-1j * order * STEP * np.arange(3))
    coefficient = 2.0 / 3.0 * np.sum((levels - offset) * steps)
    return abs(coefficient), float(np.angle(coefficient)), float(offset)


def windows(f_lo, step_starts, settle, periods):
    """Start of each step's averaging window, and the window's length.

    Each window begins settle seconds after its step and lasts periods LO
    periods, and it must end before the next step starts.
    """
    if len(step_starts) != 3:
        raise RecordError(f"three step starts are needed, got {len(step_starts)}")
    window = periods / f_lo
    for index, start in enumerate(step_starts):
        following = step_starts[index + 1] if index < 2 else None
        if following is not None and start + settle + window > following:
            raise RecordError(f"window of step {index} runs into the next step")
    return [start + settle for start in step_starts], window


def step_levels(time, value, begins, window):
    return [mean(time, value, begin, begin + window) for begin in begins]


def pin_fit(time, rf_diff, f_lo, begins, periods, order):
    """RF pin amplitude at fLO and the LO leaking back to the pins."""
    pins = np.array([phasor(time, rf_diff, f_lo, begin, periods) for begin in begins])

    # The pin phasor of step k is S exp(j k order 120 deg) plus the LO
    # leaking back to the pins, which stays put, so both are solved for.
    rotation = np.exp(1j * order * STEP * np.arange(3))
    signal = np.mean(pins / rotation)
    leak = np.mean(pins)
    pin_amplitude = abs(signal)
    if pin_amplitude <= 0:
        raise RecordError("the RF pins carry no signal at fLO")
    residual = np.max(np.abs(pins - signal * rotation - leak))
    if residual > 0.02 * pin_amplitude:
        raise RecordError(
            f"RF pin phasors do not follow the phase steps: residual {residual:.3g} V "
            f"against {pin_amplitude:.3g} V")
    return pin_amplitude, abs(leak)


def fit(time, if_diff, rf_diff, f_lo, step_starts, settle, periods, order=1):
    """Fit a three-step record.

    The IF level of a step is its window mean, and the RF pin amplitude comes
    from the fLO phasors over the same windows.
    """
    begins, window = windows(f_lo, step_starts, settle, periods)
    levels = step_levels(time, if_diff, begins, window)
    pin_amplitude, pin_leak = pin_fit(time, rf_diff, f_lo, begins, periods, order)
    amplitude, phase, offset = solve(levels, order)
    return ThreePhase(amplitude, phase, offset, pin_amplitude, pin_leak)
