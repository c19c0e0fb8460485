# ============================================================================
# model.py  conversion gain, intercept and noise of julquad
# ============================================================================

import math

import numpy as np

from julquad.bench import whole_periods
from julquad.records import RecordError

SOURCE_OHMS = 100.0


def pin_amplitude(dbm):
    """Differential pin amplitude (V) of a tone of this power into 100 ohm."""
    return math.sqrt(2.0 * SOURCE_OHMS * 1e-3 * 10.0 ** (dbm / 10.0))


# ----------------------------------------------------------------------------
# TIA transimpedance
# ----------------------------------------------------------------------------

class Transimpedance:
    """Z(f) = v_if / i_d of the TIA, from a held-LO AC table.

    Between table points the real and imaginary parts are interpolated
    against log f.
    """

    def __init__(self, frequency, values):
        self.frequency = np.asarray(frequency, dtype=float)
        self.values = np.asarray(values, dtype=complex)
        if self.frequency.ndim != 1 or self.frequency.shape != self.values.shape:
            raise RecordError("transimpedance table: frequencies and values differ in shape")
        if self.frequency.size < 2 or np.any(self.frequency <= 0):
            raise RecordError("transimpedance table: too few points or a frequency <= 0")
        if np.any(np.diff(self.frequency) <= 0):
            raise RecordError("transimpedance table: frequency does not increase")
        if not np.all(np.isfinite(self.values)):
            raise RecordError("transimpedance table: a value is not finite")

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        low, high = self.frequency[0], self.frequency[-1]
        if np.any(frequency < low * (1 - 1e-9)) or np.any(frequency > high * (1 + 1e-9)):
            raise RecordError(f"transimpedance asked outside its table, {low:g} to {high:g} Hz")
        position = np.log(np.clip(frequency, low, high))
        table = np.log(self.frequency)
        return (np.interp(position, table, self.values.real)
                + 1j * np.interp(position, table, self.values.imag))

    def filter(self, frequency):
        """Response for FFT bins: flat below the table, zero above it.

        Above the table (10 MHz) the mixer's products lie at 2 fLO and up,
        where the TIA input capacitor takes the current.
        """
        frequency = np.asarray(frequency, dtype=float)
        response = np.zeros(frequency.shape, dtype=complex)
        band = frequency <= self.frequency[-1]
        response[band] = self(np.maximum(frequency[band], self.frequency[0]))
        return response


# ----------------------------------------------------------------------------
# Conversion in the time domain
# ----------------------------------------------------------------------------

def in_phase(a1, a3):
    """a3 projected on the phase of a1, as a real coefficient."""
    return float(np.real(a3 * np.conj(a1)) / abs(a1))


def convert(switching, f_lo, a1, a3, transimpedance, tones, window, tia_oip3=math.inf):
    """Differential IF voltage for RF tones at the pins.

    switching holds s(t) on uniform points over one LO period, tones is a
    list of (frequency, amplitude) at the pins, and the window must hold
    whole periods of the LO and of every tone.
      i_rf(t)  = |a1| v(t) + a3' v(t)^3
      i_if(t)  = s(t) i_rf(t)
      v_lin    = Z * i_if
      v_if(t)  = v_lin - (4/3) v_lin^3 / OIP3^2
    The last line gives the TIA a static output cubic with its intercept.
    """
    switching = np.asarray(switching, dtype=float)
    per_period = switching.size
    periods = whole_periods(window, f_lo)
    for frequency, _ in tones:
        whole_periods(window, frequency)
    count = periods * per_period
    rate = per_period * f_lo
    time = np.arange(count) / rate

    pins = np.zeros(count)
    for frequency, amplitude in tones:
        pins += amplitude * np.cos(2.0 * np.pi * frequency * time)
    rf_current = abs(a1) * pins + in_phase(a1, a3) * pins ** 3
    if_current = np.tile(switching, periods) * rf_current

    spectrum = np.fft.rfft(if_current)
    frequency = np.fft.rfftfreq(count, 1.0 / rate)
    linear = np.fft.irfft(spectrum * transimpedance.filter(frequency), count)
    return time, linear - 4.0 / 3.0 * linear ** 3 / tia_oip3 ** 2


def tone_amplitude(time, value, frequency):
    """Amplitude at one frequency of a uniform record of whole periods."""
    kernel = np.exp(-2j * np.pi * frequency * time)
    return 2.0 * abs(np.sum(value * kernel)) / value.size


def conversion_gain_db(switching, f_lo, a1, a3, transimpedance, f_if, amplitude=1e-3):
    """Gain from a tone at fLO + f_if at the pins to the IF output."""
    time, output = convert(switching, f_lo, a1, a3, transimpedance,
                           [(f_lo + f_if, amplitude)], 1.0 / f_if)
    return 20.0 * math.log10(tone_amplitude(time, output, f_if) / amplitude)


# ----------------------------------------------------------------------------
# Third-order intercept
# ----------------------------------------------------------------------------

def input_intercept(a1, a3, gain_tones, gain_product, tia_oip3):
    """Pin amplitude at which an IM3 product would equal the tones.

    Per pin volt squared, the RF side gives IM3 of (3/4)|a3/a1| of its tones,
    carried to the output at the product's gain against the tones' gain, and
    the TIA gives (G_tones / OIP3)^2. The two are added in phase, which gives
    the lower intercept.
    """
    rf_term = 0.75 * abs(a3 / a1) * gain_product / gain_tones
    tia_term = (gain_tones / tia_oip3) ** 2
    return 1.0 / math.sqrt(rf_term + tia_term)


def product_intercepts(a1, a3, gain, products, product_tones):
    """Input intercept (pin amplitude) at each IM3 product.

    gain(f) is the pin-to-IF gain at an IF frequency, products holds
    (frequency, TIA output intercept) and product_tones the two tones of
    each product. Returns (amplitude, frequency) pairs.
    """
    tones_of = dict(product_tones)
    intercepts = []
    for frequency, oip3 in products:
        tones = tones_of[frequency]
        gain_tones = math.sqrt(gain(tones[0]) * gain(tones[1]))
        intercepts.append((input_intercept(a1, a3, gain_tones, gain(frequency), oip3),
                           frequency))
    return intercepts


def worst(values):
    """Lowest of (value, label) pairs, and its label."""
    values = list(values)
    if not values:
        raise RecordError("nothing to take the worst of")
    return min(values, key=lambda item: item[0])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def input_noise(conversion, folding, rf_density, a1, tia_output, transimpedance_magnitude):
    """Input-referred noise densities (V^2/Hz at the pins) of the RF side and the TIA.

    rf_density holds the density of i_d at fLO, 3 fLO and 5 fLO, which the
    switching function folds to IF with weights 1, |c3/c1|^2 and |c5/c1|^2.
    Each harmonic gives one sideband, as in the quadrature receiver whose
    complex filter removes the image. The TIA's output density is referred
    through the whole gain |a1| |c1|/2 |Z|.
    """
    for harmonic in (1, 3, 5):
        if not rf_density.get(harmonic, 0) > 0:
            raise RecordError(f"no positive RF-side noise density at {harmonic} fLO")
    if not tia_output > 0:
        raise RecordError("no positive TIA output noise density")
    weights = {1: 1.0, 3: folding[3], 5: folding[5]}
    rf = sum(weights[harmonic] * rf_density[harmonic] for harmonic in (1, 3, 5)) / abs(a1) ** 2
    tia = tia_output / (abs(a1) * conversion * transimpedance_magnitude) ** 2
    return rf, tia


def lone_path_noise(rf, tia):
    """Input noise density (V^2/Hz) of one real path, which folds both sidebands.

    The wanted signal lies in one sideband, so the RF side's share of
    input_noise counts twice, while the TIA's own noise does not fold.
    """
    if not (rf > 0 and tia > 0):
        raise RecordError("no positive noise density to add")
    return 2.0 * rf + tia
