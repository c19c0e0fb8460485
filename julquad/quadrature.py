# ============================================================================
# quadrature.py  I/Q gain, phase balance and image rejection
# ============================================================================

import cmath
import math
from dataclasses import dataclass

import numpy as np

from julquad import threephase
from julquad.records import TONE, RecordError, phasor, read_figures, read_wrdata, tone_window
from julquad.threephase import ThreePhase

# Image rejection is clipped to plus or minus this value, so that a row
# always gets a finite number. A figure at the limit means that the weaker
# sideband lies below the numerical floor of the record.
REJECTION_LIMIT_DB = 150.0


def ratio_db(wanted_power, image_power):
    """10 log10(wanted / image), clipped to the rejection limit."""
    if image_power <= 0:
        return REJECTION_LIMIT_DB
    if wanted_power <= 0:
        return -REJECTION_LIMIT_DB
    value = 10.0 * math.log10(wanted_power / image_power)
    return min(max(value, -REJECTION_LIMIT_DB), REJECTION_LIMIT_DB)


def wrap(angle):
    """Angle in (-pi, pi]."""
    return math.pi - (math.pi - angle) % (2.0 * math.pi)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

@dataclass
class Paths:
    """Complex gain of each path, IF phasor over RF pin amplitude.

    The wanted channel lies above the LO and lands at a positive frequency of
    I + jQ, so Q lags I by 90 deg at the IF. A step in RF phase acts as time
    advancing at the IF, so a correct mixer has angle(Q) - angle(I) = -90 deg.
    """
    in_phase: complex
    quadrature: complex

    def __post_init__(self):
        for name, value in (("I", self.in_phase), ("Q", self.quadrature)):
            if not cmath.isfinite(value) or value == 0:
                raise RecordError(f"the {name} path has no finite, nonzero gain")

    @property
    def gain_in_phase_db(self):
        return 20.0 * math.log10(abs(self.in_phase))

    @property
    def gain_quadrature_db(self):
        return 20.0 * math.log10(abs(self.quadrature))

    @property
    def worst_gain_db(self):
        return min(self.gain_in_phase_db, self.gain_quadrature_db)

    @property
    def gain_ratio(self):
        return abs(self.quadrature) / abs(self.in_phase)

    @property
    def phase_error(self):
        """(theta_Q - theta_I) + 90 deg in rad, in (-pi, pi]."""
        return wrap(cmath.phase(self.quadrature) - cmath.phase(self.in_phase) + math.pi / 2)

    @property
    def phase_error_deg(self):
        return math.degrees(self.phase_error)

    @property
    def image_rejection_db(self):
        """10 log10((1 + 2g cos phi + g^2) / (1 - 2g cos phi + g^2)), clipped."""
        g, phi = self.gain_ratio, self.phase_error

        # The same sums as 1 +- 2g cos(phi) + g^2, written so that a close
        # match does not cancel to a negative number.
        wanted = (1.0 - g) ** 2 + 4.0 * g * math.cos(phi / 2) ** 2
        image = (1.0 - g) ** 2 + 4.0 * g * math.sin(phi / 2) ** 2
        return ratio_db(wanted, image)


@dataclass
class QuadratureFit:
    """Three-phase fit of both outputs over the same step windows."""
    in_phase: ThreePhase
    quadrature: ThreePhase

    @property
    def paths(self):
        return Paths(*(cmath.rect(result.amplitude, result.phase) / result.pin_amplitude
                       for result in (self.in_phase, self.quadrature)))


@dataclass
class Tone:
    """Direct tone read at the IF on both outputs."""
    pin_amplitude: float  # RF pin amplitude at the tone, V
    in_phase: complex     # I phasor at fIF, V
    quadrature: complex   # Q phasor at fIF, V

    @property
    def gain_in_phase_db(self):
        return 20.0 * math.log10(abs(self.in_phase) / self.pin_amplitude)

    @property
    def gain_quadrature_db(self):
        return 20.0 * math.log10(abs(self.quadrature) / self.pin_amplitude)

    @property
    def worst_gain_db(self):
        return min(self.gain_in_phase_db, self.gain_quadrature_db)

    @property
    def wanted(self):
        """Amplitude of I + jQ at +fIF, V."""
        return abs(sidebands(self.in_phase, self.quadrature)[0])

    @property
    def image(self):
        """Amplitude of I + jQ at -fIF, V."""
        return abs(sidebands(self.in_phase, self.quadrature)[1])

    @property
    def image_rejection_db(self):
        return ratio_db(self.wanted ** 2, self.image ** 2)


# ----------------------------------------------------------------------------
# Three-phase record
# ----------------------------------------------------------------------------

def fit(time, if_i_diff, if_q_diff, rf_diff, f_lo, step_starts, settle, periods, order=1):
    """Fit both outputs of a three-step record.

    Both outputs are averaged over the same windows, and they share the RF
    pin amplitude and LO leak of threephase.fit.
    """
    threephase.check_order(order)
    begins, window = threephase.windows(f_lo, step_starts, settle, periods)
    pin_amplitude, pin_leak = threephase.pin_fit(time, rf_diff, f_lo, begins, periods, order)

    results = []
    for output in (if_i_diff, if_q_diff):
        levels = threephase.step_levels(time, output, begins, window)
        amplitude, phase, offset = threephase.solve(levels, order)
        results.append(ThreePhase(amplitude, phase, offset, pin_amplitude, pin_leak))
    return QuadratureFit(*results)


def at_if(result, ratio_in_phase, ratio_quadrature):
    """Paths at the IF from the three-phase fit and each held-LO IF ratio.

    Each ratio is the complex IF response of its path at the IF against
    10 kHz.
    """
    ratios = [complex(ratio_in_phase), complex(ratio_quadrature)]
    for name, ratio in zip(("I", "Q"), ratios):
        if not cmath.isfinite(ratio) or ratio == 0:
            raise RecordError(f"the {name} IF ratio is not a finite, nonzero number")
    paths = result.paths
    return Paths(paths.in_phase * ratios[0], paths.quadrature * ratios[1])


THREE_PHASE = ["three_phase_lo_hz", "three_phase_step0_s", "three_phase_step1_s",
               "three_phase_step2_s", "three_phase_settle_s", "three_phase_periods",
               "three_phase_order", "rf_source_mv"]


def three_phase_record(folder):
    """Fit of iq_three_phase.dat with the settings of run.log."""
    settings = read_figures(folder / "run.log", THREE_PHASE)
    record = read_wrdata(folder / "iq_three_phase.dat",
                         columns=("if_i_diff", "if_q_diff", "rf_diff"))
    periods = settings["three_phase_periods"]
    if periods != int(periods):
        raise RecordError("three_phase_periods is not a whole number")
    order = settings["three_phase_order"]
    if order not in (1, -1):
        raise RecordError(f"three_phase_order must be +1 or -1, got {order:g}")
    result = fit(
        record["time"], record["if_i_diff"], record["if_q_diff"], record["rf_diff"],
        f_lo=settings["three_phase_lo_hz"],
        step_starts=[settings[f"three_phase_step{index}_s"] for index in range(3)],
        settle=settings["three_phase_settle_s"],
        periods=int(periods),
        order=int(order))
    return result, settings


# ----------------------------------------------------------------------------
# Direct tone
# ----------------------------------------------------------------------------

def sidebands(v_in_phase, v_quadrature):
    """Components of I + jQ at +fIF and -fIF.

    With v_I(t) = Re(V_I exp(j w t)) and the same for Q, I + jQ is
    P exp(j w t) + N exp(-j w t).
    """
    wanted = (v_in_phase + 1j * v_quadrature) / 2
    image = (np.conj(v_in_phase) + 1j * np.conj(v_quadrature)) / 2
    return complex(wanted), complex(image)


def sideband_db(v_in_phase, v_quadrature):
    """Level of the +fIF component over the -fIF one, dB, clipped."""
    wanted, image = sidebands(v_in_phase, v_quadrature)
    return ratio_db(abs(wanted) ** 2, abs(image) ** 2)


def tone_pair_rejection_db(wanted, image):
    """A wanted tone over an equal image tone, both read at +fIF of I + jQ, dB.

    wanted and image are the (V_I, V_Q) IF phasors of a tone above the LO
    and of one as far below it. Unlike Paths.image_rejection_db, this keeps
    apart the errors that change sign for the image (the quads' phase) from
    those that do not (a phase skew of the IF paths).
    """
    wanted_tone = sidebands(*wanted)[0]
    image_tone = sidebands(*image)[0]
    return ratio_db(abs(wanted_tone) ** 2, abs(image_tone) ** 2)


def tone_record(folder):
    """Both outputs of iq_tone.dat at the IF, with the settings of run.log."""
    settings = read_figures(folder / "run.log", TONE)
    record = read_wrdata(folder / "iq_tone.dat", columns=("if_i_diff", "if_q_diff", "rf_diff"))
    f_rf, f_if, start, rf_periods, periods = tone_window(settings)
    outputs = [phasor(record["time"], record[column], f_if, start, periods)
               for column in ("if_i_diff", "if_q_diff")]
    pin = abs(phasor(record["time"], record["rf_diff"], f_rf, start, rf_periods))
    if pin <= 0:
        raise RecordError("the RF pins carry no signal at the tone")
    return Tone(pin, complex(outputs[0]), complex(outputs[1]))
