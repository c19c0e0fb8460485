# ============================================================================
# threephase.py  conversion gain from three RF phase steps
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from julquad.records import RecordError, mean, period_average, phasor

STEP = 2.0 * math.pi / 3.0

# Settling fit: time constants tried, as fractions of the span, samples of
# each span, the largest rms residual against the IF amplitude, and the
# largest shift of a level from its span mean when the fit runs into the
# longest time constant
TAU_RANGE = (0.05, 3.0)
SPAN_POINTS = 64
RESIDUAL_LIMIT = 2e-3
UNRESOLVED_LIMIT = 1e-3


@dataclass
class ThreePhase:
    amplitude: float              # IF amplitude A, V
    phase: float                  # theta, rad
    offset: float                 # V_off, V
    pin_amplitude: float          # RF pin amplitude at fLO, V
    pin_leak: float               # LO at the RF pins, V
    tau: float = None             # time constant of a settling fit, s
    span_amplitude: float = None  # A from the window means alone, V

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


# ----------------------------------------------------------------------------
# Settling fit
# ----------------------------------------------------------------------------

def settling_residual(spans, tau):
    """Least-squares levels of L + B exp(-x/tau) on each span, and the summed residual."""
    levels, residual = [], 0.0
    for offset, value in spans:
        basis = np.column_stack((np.ones_like(offset), np.exp(-offset / tau)))
        coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
        residual += float(np.sum((basis @ coefficients - value) ** 2))
        levels.append(coefficients[0])
    return levels, residual


def settled_levels(time, value, f_lo, begins, window):
    """Final level of each step from its settling over the span.

    The LO-period average of each span [begin, begin + window] is fitted with
    L + B exp(-(t - begin)/tau), one tau for all steps, and L is the level.
    Returns the levels, tau and the rms residual of the fit. A tau at the
    shortest end means the steps settled early in the span, and the fit
    stands. At the longest end the levels must lie at their span means, as
    for a settled record, since a slower settling cannot be extrapolated.
    """
    inner, averaged = period_average(time, value, 1.0 / f_lo)
    spans = []
    for begin in begins:
        if begin < inner[0] or begin + window > inner[-1]:
            raise RecordError(f"span {begin:g} to {begin + window:g} s lies outside the record")
        offset = np.linspace(0.0, window, SPAN_POINTS)
        spans.append((offset, np.interp(begin + offset, inner, averaged)))

    # A coarse search finds the basin, since the residual need not be convex
    # over the whole range.
    low, high = (window * fraction for fraction in TAU_RANGE)
    grid = np.geomspace(low, high, 41)
    residuals = [settling_residual(spans, tau)[1] for tau in grid]
    best = int(np.argmin(residuals))
    neighbours = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    search = minimize_scalar(lambda log_tau: settling_residual(spans, math.exp(log_tau))[1],
                             bounds=tuple(math.log(tau) for tau in neighbours),
                             method="bounded", options={"xatol": 1e-6})
    tau = math.exp(search.x)
    levels, residual = settling_residual(spans, tau)

    if best == len(grid) - 1:
        scale = max(np.ptp([np.mean(value) for _, value in spans]), 1e-12)
        shift = max(abs(level - np.mean(value)) for level, (_, value) in zip(levels, spans))
        if shift > UNRESOLVED_LIMIT * scale:
            raise RecordError(
                f"the steps settle slower than {high:.3g} s, so a span of {window:.3g} s "
                f"cannot give their final levels")
    return levels, tau, math.sqrt(residual / (len(spans) * SPAN_POINTS))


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


def fit(time, if_diff, rf_diff, f_lo, step_starts, settle, periods, order=1, settling=False):
    """Fit a three-step record.

    The IF level of a step is its window mean, or with settling the final
    level of a settling fit over the same windows. The RF pin amplitude comes
    from the fLO phasors over the windows.
    """
    begins, window = windows(f_lo, step_starts, settle, periods)
    means = step_levels(time, if_diff, begins, window)
    pin_amplitude, pin_leak = pin_fit(time, rf_diff, f_lo, begins, periods, order)
    if not settling:
        return ThreePhase(*solve(means, order), pin_amplitude, pin_leak)

    levels, tau, residual = settled_levels(time, if_diff, f_lo, begins, window)
    amplitude, phase, offset = solve(levels, order)
    if residual > RESIDUAL_LIMIT * amplitude:
        raise RecordError(
            f"the steps do not settle as one exponential: rms residual {residual:.3g} V "
            f"against an IF amplitude of {amplitude:.3g} V")
    return ThreePhase(amplitude, phase, offset, pin_amplitude, pin_leak, tau,
                      solve(means, order)[0])
